NAMRA design review
===================

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a second reading of the plan added four cases. The table keeps each failing case, its severity, the fix taken and the test or run that covers it. The last column says what of that ran for the first transistor-level cut of the macro (schematic, typical corner unless named).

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
