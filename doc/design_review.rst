NAMRA design review
===================

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a second reading of the plan added four cases. The table keeps each failing case, its severity, the fix taken and the test or run that covers it. The last column says what of that ran: rows 1 to 15 for the first transistor-level cut of the macro (schematic, typical corner unless named), rows 16 to 25 for the macro with its array drawn and extracted, each with its corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Ran here
   * - 1
     - The kit's ``sf`` moves the nfet faster and the pfet slower, so the write-1 headroom was placed at its easiest corner
     - high
     - fs (1.35 V, 0 C) is the write corner and sf (1.35 V, 70 C) the read-disturb corner
     - write_window and write_mismatch at fs, rnm at sf
     - write_window at all five corners; rnm with 100 samples at every corner in CI (worst 356 mV)
   * - 2
     - The 0-to-1 write window nearly closes at fs, 1.35 V, 0 C, and a short MN1 has no window at all
     - high
     - Long MN1 and MN3, wide MN4, long narrow MP2; window of 60 mV or more with nominal devices; every mismatch sample writes at fs
     - write_window (ceiling, trip, four transitions); write_mismatch (16 samples of a 16-cell row at fs)
     - write_window at five corners (153 mV at fs); write_mismatch at fs in CI leaves 1 to 5 of 16 cells unwritten (open)
   * - 3
     - A starved delay with its gates at VDD does not track the write-1 path, so the guard collapses at slow corners
     - high
     - Starving gates on a replica follower of MN1's size
     - write_margin at every corner with the code trimmed at the same process, 1.5 V, 27 C
     - trim sweeps at tt, ss and fs; tracking at fs is 0.62 against 0.9 (open); write_margin in CI gives 2.14 at tt, 2.23 at ss, 1.52 at ff, 2.41 at sf and no writing pulse below 9 ns at fs
   * - 4
     - A trim fitted at the judged corner passes by construction
     - high
     - Trim at the corner's process, 1.5 V, 27 C, printing its code and conditions
     - trim procedure with its known-answer tests
     - not built; the benches use the fixed code 5
   * - 5
     - Parallel binary starving gives too small a range for a guard of two codes
     - high
     - P(k+2) at least 1.35 P(k), first passing code at most 3 at tt, code 0 below the minimum write
     - trim_sweep (own rows pulse_law, code0_below_minimum, first_writing_code)
     - trim_sweep at tt
   * - 6
     - Latches reopen while a skewed enable still holds a word line high, so a new row glitches
     - high
     - Latch clock is CLK delayed four gates; the write-side latches also wait for the write pulse to end
     - march prints the highest unaddressed word line (own row wl_glitch, 200 mV)
     - march at every corner in CI: 0.9 to 1.8 mV, except fs, where the figure (959 mV) is the addressed row's own pulse tail that the window does not yet exclude
   * - 7
     - Pass 3 and pass 4 met on row 0, reading the row being written
     - medium
     - The pattern is a cycle table that refuses a same-row cycle, and the expected bit count comes from it
     - known-answer test of the vector generator; march
     - both
   * - 8
     - As WWL falls after a write 0, n1 follows WWL up through MN3 close to the trip point at sf, hot
     - medium
     - Trip point 100 mV above the highest n1 in and after the pulse; sharp WWL fall
     - write_window (own row write0_margin at sf and ff)
     - all five corners; 246 mV at sf in CI
   * - 9
     - A strong MN3 draws about 100 uA per cell in a write 0 and droops WWL
     - medium
     - MN3 long; droop of 30 mV or less at fs with 8 cells writing 0
     - energy at tt; row_decoder droop (own row wwl_droop)
     - row_decoder at four corners; ratio current is 25 uA at tt, over the 20 uA budget
   * - 10
     - Measurements that mislead at their edges (largest square, read of 0, widths at two nodes, unbracketed bisection)
     - medium
     - Smaller lobe; reads of 1 timed in their own windows; both widths at the far-end WWL; bisection must bracket
     - known-answer tests of rnm, timing and write_margin
     - all
   * - 11
     - The march costs 30 to 44 minutes of one core a corner
     - medium
     - Measure it; split the passes into decks started from .ic
     - march time points and CPU in the README
     - march at tt in two decks: 14,212 time points, 890 s of CPU
   * - 12
     - A word with a single 1 (0x0001 or 0x8000) droops WWL with 15 cells writing 0, and the checkerboard patterns never show it
     - high
     - Droop printed for 15 cells writing 0; write_margin writes 0x8000 over a stored 0 and takes the minimum pulse from that run
     - row_decoder (droop_15_mv); write_margin
     - row_decoder at four corners (44 mV at fs, 0x0001 written); write_margin at tt
   * - 13
     - The trimmed pulse is never tried on a mismatched cell
     - high
     - A bench that writes a row with the trimmed pulse at fs in each mismatch sample
     - write_mismatch (own row write_mismatch_fs, 16 samples of 16 cells)
     - CI: 1 to 5 of 16 cells unwritten in every sample at fs (open)
   * - 14
     - The replica has no DC load, so the pulse depends on how long it was enabled, and a line without reset has not recovered after an idle cycle
     - high
     - Replica always on with a diode load; starved stages reset through unstarved devices while CLK is low
     - write_pulse_idle (1 us period, write, idle, write with WE late; own row pulse_after_idle)
     - every corner in CI, at most 5.6%
   * - 15
     - A march split into decks started from the expected contents hides a failed write or disturb late in a deck
     - high
     - Each deck compares all 256 cells with the expected contents at its end and adds every difference
     - march (final_content_errors); known-answer test of the checker
     - march at every corner in CI

Review of the first landing
---------------------------

The first landing was run again in a clean clone and with a seeded random sequence of simultaneous reads and writes at tt, ss, fs and sf (inputs through 200 ohm with 0.1 ns edges, changing 1 ns after the previous rising edge). Its findings, and those of a second reading of their fixes, are rows 16 to 25. The last column names the run of this landing that covers each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Ran here
   * - 16
     - The latch clock was a delayed copy of CLK, so at ss the write latches closed 1.19 ns after CLK while the inputs change 1.05 ns after it, and a write took the next cycle's address and data
     - high
     - Each latch group closes from the first clock stage (a gate on the inverted CLK) and opens only after the delayed clock, and on the write side the write pulse, has fallen
     - latch_timing (own row input_hold, 0.5 ns at ss and ff); march and read_access at ss
     - latch_timing: hold 0.192 ns (write) and 0.148 ns (read) at ss, 0.094 ns at ff; march at ss 0 errors and read_access at ss 0.746 ns, extracted array
   * - 17
     - At fs a row with 0x8000 over stored 0s was not written within the 9.4 ns that the falling clock left the pulse
     - high
     - MN1 2.4/1, a 144 um WWL output PMOS, and a clock high for 15 ns of its 20, stated in the README
     - write_margin and write_mismatch at fs; write_loading (own row loaded_write_fs); march at fs
     - write_margin at fs 1.98 (14.39 ns over 7.28 ns); write_mismatch at fs 0 of 256 cells unwritten; march at fs 0 errors, extracted array; write_loading at fs 1.30, open
   * - 18
     - The glitch window ended 1.5 ns after the falling clock and counted the addressed row's own pulse tail
     - medium
     - Each line's window follows its own pulse until it has fallen and settled
     - known-answer tests of the glitch measure; march at every corner
     - seven known-answer tests of the glitch measure; march at every corner, worst 65.3 mV at ff, extracted array
   * - 19
     - The read decoder reused the 36 um write word-line driver for 16 small MN2 gates
     - low
     - Read-side driver of 4/2 um with its own predrivers
     - energy at tt; row_decoder (rwl_delay at ss)
     - energy at tt 7.01 pJ, extracted array; rwl_delay 0.644 ns at ss
   * - 20
     - CI took 2,947 s on 8 cores, and each macro deck needs about 3 GB
     - medium
     - Every whole-macro deck takes a machine-wide slot, and the slots follow memory and cores; CPU of each macro deck printed
     - CI wall time and CPU in the README
     - transient CPU of every macro bench in the README; three slots of 3.7 GB on this machine; the 2-core time is open
   * - 21
     - A latch clock ORed after the delayed copy still passes two input stages, a NOR and a driver of 21 latches (0.51 ns at ss)
     - high
     - Own clock gates for the read address, write address and write data latches, each closing one gate after the clock input
     - latch_timing at ss and ff
     - latch_timing at ss and ff, and at the five crossings (0.09 to 0.22 ns)
   * - 22
     - The replica follower models a lone cell and never sees the WWL droop of 15 cells writing 0
     - high
     - The droop was cut to 21 mV at fs by the wider driver; the replica still does not see it, so 0x8000 writes 1.30 times slower than a lone cell at fs
     - write_loading (own row loaded_write_fs, 1.10 at most); write_margin and write_mismatch at fs on 0x8000
     - row_decoder at fs, 21 mV with 15 cells writing 0; write_loading at fs 1.30 after three attempts, open; write_margin and write_mismatch at fs pass on 0x8000
   * - 23
     - A high phase that passes exactly 1.2 times the loaded write leaves nothing for the trim's guard and for extraction
     - medium
     - The 15 ns high phase passes 0.9 P(k+2)/P(k-1) times the loaded write (about 11.4 ns at fs) with margin
     - write_margin at fs
     - write_margin at fs, schematic row; not yet on the extracted array (open)
   * - 24
     - A replica enabled from the latched WE would run the first write after an idle stretch on a wrong bias
     - medium
     - Replica always on, as built
     - write_pulse_idle
     - write_pulse_idle 0.50% at tt, 5.56% at fs, at most 5.03% at the crossings
   * - 25
     - The output flip-flop loaded the precharged state in a cycle without a read, so Q showed 0x0000
     - low
     - The flip-flop clock is gated by the latched RE, so Q holds the last data read
     - q_hold (own rows q_held and q_reads)
     - q_hold at tt, ss and ff, no bit of Q changed and none read wrong, extracted array
