NAMRA design review
===================

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a second reading of the plan added four cases. The table keeps each failing case, its severity, the fix taken and the test or run that covers it. The last column says what stands today and names the run of each figure. "CI" there means the clean-clone CI run of commit 66c3a98 (`.ci/run` with an empty HOME on 2 cores, `taskset -c 0,1`), which ran every bench of namra and the array's configuration (DRC, LVS, RBL load).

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
     - write_window at all five corners; rnm with 100 samples at every corner in CI (worst 381 mV at sf)
   * - 2
     - The 0-to-1 write window nearly closes at fs, 1.35 V, 0 C, and a short MN1 has no window at all
     - high
     - Long MN1 and MN3, wide MN4, long narrow MP2; window of 60 mV or more with nominal devices; every mismatch sample writes at fs
     - write_window (ceiling, trip, four transitions); write_mismatch (16 samples of a 16-cell row at fs)
     - write_window at fs in CI, 126 mV; write_mismatch at fs in CI, 0 of 256 cells unwritten
   * - 3
     - A starved delay with its gates at VDD does not track the write-1 path, so the guard collapses at slow corners
     - high
     - Starving gates on a replica follower of MN1's size
     - write_margin at every corner with the code trimmed at the same process, 1.5 V, 27 C
     - write_margin in CI: 1.76 at tt, 2.78 at ss, 2.02 at ff, 1.70 at fs (cut by the clock), 2.30 at sf; tracking from the trim point 1.014, 0.994, 1.058, 0.887, 0.924 (fs open, pulse_tracking)
   * - 4
     - A trim fitted at the judged corner passes by construction
     - high
     - Trim at the corner's process, 1.5 V, 27 C, printing its code and conditions
     - trim procedure with its known-answer tests
     - trim in every bench that rests on the code in CI, codes 3, 4, 3, 4, 3 at tt, ss, ff, fs, sf; known-answer tests, pulseless codes included
   * - 5
     - Parallel binary starving gives too small a range for a guard of two codes
     - high
     - P(k+2) at least 1.35 P(k), first passing code at most 3 at tt, code 0 below the minimum write
     - trim_sweep (own rows pulse_law, code0_below_minimum, first_writing_code)
     - trim_sweep at tt in CI: least step ratio 1.87, code 0 at 0.63 of the shortest write, first writing code 2; pulse_law at every corner, least step 1.45
   * - 6
     - Latches reopen while a skewed enable still holds a word line high, so a new row glitches
     - high
     - Latch clock is CLK delayed four gates; the write-side latches also wait for the write pulse to end
     - march prints the highest unaddressed word line (own row wl_glitch, 200 mV)
     - march at every corner in CI, worst 54.9 mV at tt, extracted array
   * - 7
     - Pass 3 and pass 4 met on row 0, reading the row being written
     - medium
     - The pattern is a cycle table that refuses a same-row cycle, and the expected bit count comes from it
     - known-answer test of the vector generator; march
     - both, in CI
   * - 8
     - As WWL falls after a write 0, n1 follows WWL up through MN3 close to the trip point at sf, hot
     - medium
     - Trip point 100 mV above the highest n1 in and after the pulse; sharp WWL fall
     - write_window (own row write0_margin at sf and ff)
     - write_window in CI, 356 mV at sf and 462 mV at ff
   * - 9
     - A strong MN3 draws about 100 uA per cell in a write 0 and droops WWL
     - medium
     - MN3 long; droop of 30 mV or less at fs with 8 cells writing 0
     - energy at tt; row_decoder droop (own row wwl_droop)
     - row_decoder in CI, 11.4 mV at fs; the ratio current is 29.3 uA at tt (write_window, tt, run of commit a7141d3), over the 20 uA budget (open)
   * - 10
     - Measurements that mislead at their edges (largest square, read of 0, widths at two nodes, unbracketed bisection)
     - medium
     - Smaller lobe; reads of 1 timed in their own windows; both widths at the far-end WWL; bisection must bracket
     - known-answer tests of rnm, timing and write_margin
     - all, in CI
   * - 11
     - The march costs 30 to 44 minutes of one core a corner
     - medium
     - Measure it; split the passes into decks started from .ic
     - march time points and CPU in the README
     - march in CI, one deck a corner started by .ic without an operating point: 9,554 to 10,472 time points and 609 to 699 s of transient CPU
   * - 12
     - A word with a single 1 (0x0001 or 0x8000) droops WWL with 15 cells writing 0, and the checkerboard patterns never show it
     - high
     - Droop printed for 15 cells writing 0; write_margin writes 0x8000 over a stored 0 and takes the minimum pulse from that run
     - row_decoder (droop_15_mv); write_margin
     - row_decoder at fs in CI; write_margin writes 0x8000 over 0s at every corner in CI
   * - 13
     - The trimmed pulse is never tried on a mismatched cell
     - high
     - A bench that writes a row with the trimmed pulse at fs in each mismatch sample
     - write_mismatch (own row write_mismatch_fs, 16 samples of 16 cells drawn by the bench)
     - write_mismatch at fs in CI, 16 samples that the bench draws with one trim, 0 of 256 cells unwritten
   * - 14
     - The replica has no DC load, so the pulse depends on how long it was enabled, and a line without reset has not recovered after an idle cycle
     - high
     - Replica always on with a diode load; starved stages reset through unstarved devices while CLK is low
     - write_pulse_idle (1 us period, write, idle, write with WE late; own row pulse_after_idle)
     - write_pulse_idle at every corner in CI, at most 7.82% at fs
   * - 15
     - A march split into decks started from the expected contents hides a failed write or disturb late in a deck
     - high
     - Each deck compares all 256 cells with the expected contents at its end and adds every difference
     - march (final_content_errors); known-answer test of the checker
     - march at every corner in CI, one deck that compares all 256 cells after the full pattern and again after its same-row cycles

Review of the first landing
---------------------------

The first landing was run again in a clean clone and with a seeded random sequence of simultaneous reads and writes at tt, ss, fs and sf (inputs through 200 ohm with 0.1 ns edges, changing 1 ns after the previous rising edge). Its findings, and those of a second reading of their fixes, are rows 16 to 25. The last column names the run that covers each row today.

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
     - latch_timing in CI: hold 0.193 ns at ss and 0.094 ns at ff; march and read_access at ss in CI, 0 errors and 0.745 ns, extracted array
   * - 17
     - At fs a row with 0x8000 over stored 0s was not written within the 9.4 ns that the falling clock left the pulse
     - high
     - MN1 2.4/1, a 144 um WWL output PMOS, and a clock high for 15 ns of its 20, stated in the README
     - write_margin and write_mismatch at fs; write_loading (own row loaded_write_fs); march at fs
     - write_margin at fs in CI, 1.70 (14.96 ns over 8.80 ns); write_mismatch at fs 0 of 256; march at fs 0 errors, extracted array; write_loading at fs 1.29, open
   * - 18
     - The glitch window ended 1.5 ns after the falling clock and counted the addressed row's own pulse tail
     - medium
     - Each line's window follows its own pulse until it has fallen and settled
     - known-answer tests of the glitch measure; march at every corner
     - seven known-answer tests of the glitch measure; march at every corner in CI
   * - 19
     - The read decoder reused the 36 um write word-line driver for 16 small MN2 gates
     - low
     - Read-side driver of 4/2 um with its own predrivers
     - energy at tt; row_decoder (rwl_delay at ss)
     - energy at tt in CI, 6.99 pJ, extracted array; rwl_delay 0.643 ns at ss in CI
   * - 20
     - CI took 6,418 s on 2 cores, and each macro deck needs about 3.1 GB
     - medium
     - Every whole-macro deck takes a machine-wide slot, and the slots follow memory and cores; CPU of each macro deck printed
     - CI wall time and CPU in the README
     - slots that follow the cores and memory the run sees; CI's CPU and wall time and each bench's CPU in the README, on 2 cores
   * - 21
     - A latch clock ORed after the delayed copy still passes two input stages, a NOR and a driver of 21 latches (0.51 ns at ss)
     - high
     - Own clock gates for the read address, write address and write data latches, each closing one gate after the clock input
     - latch_timing at ss and ff
     - latch_timing at ss and ff in CI, and at the five crossings (0.09 to 0.22 ns, commit 66c3a98)
   * - 22
     - The replica follower models a lone cell and never sees the WWL droop of 15 cells writing 0
     - high
     - The droop was cut to 21 mV at fs by the wider driver; the replica still does not see it, so 0x8000 writes 1.30 times slower than a lone cell at fs
     - write_loading (own row loaded_write_fs, 1.10 at most); write_margin and write_mismatch at fs on 0x8000
     - row_decoder at fs; write_loading at fs in CI 1.28 after three attempts, open; write_margin and write_mismatch at fs pass on 0x8000 in CI
   * - 23
     - A high phase that passes exactly 1.2 times the loaded write leaves nothing for the trim's guard and for extraction
     - medium
     - The 15 ns high phase passes 0.9 P(k+2)/P(k-1) times the loaded write (about 11.4 ns at fs) with margin
     - write_margin at fs
     - write_margin at fs in CI on the cut row and on row 15 of the whole extracted array, 1.70 on both
   * - 24
     - A replica enabled from the latched WE would run the first write after an idle stretch on a wrong bias
     - medium
     - Replica always on, as built
     - write_pulse_idle
     - write_pulse_idle in CI, 0.05% at tt and 7.82% at fs; 4.62% at most at the crossings (commit 66c3a98)
   * - 25
     - The output flip-flop loaded the precharged state in a cycle without a read, so Q showed 0x0000
     - low
     - The flip-flop clock is gated by the latched RE, so Q holds the last data read
     - march (own rows q_held and q_reads, cycles after the full pattern)
     - the cycles with RE low between two reads in each corner's march deck in CI, no bit of Q changed and none read wrong, extracted array

Review of the model, the trim and the write pulse as built
----------------------------------------------------------

The landed model, trim, march engine and datasheet were read against their netlists and fit scripts, and the plan's sections on the model, the proof budget and the later modes were read by a reviewer who had no part in them. A second reading of the changed plan added rows 34 to 38. The last column says what has run for each row; rows whose fix belongs to later work say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Ran here
   * - 26
     - The read fit works the read current back from the column deck's own discharge time, so the model's C dV / I returns that time whatever the capacitance, trip and keeper are, and the agreement row compares one column deck with the macro
     - high
     - The model's read path from quantities measured on their own: RBL charge between VDD and the trip, MN2 and MN4 current as a table over RWL and RBL voltage driven by the decoder's far-end RWL edge, the sense trip, the keeper current and the sense delay
     - model at every corner; a known-answer test in which the access moves with capacitance, current and trip
     - model bench at every corner in the CI run of 424019b: the model integrates the discharge from the RBL charge (31.0 to 32.2 fF), the read current table over RWL and RBL on the read path run's far-end RWL edge, the keeper with the sense output low, the sense trip and delay; 0.22 to 1.22% against the transistors; tests/test_model.py moves the access with C, current, keeper, trip and the RWL edge by known amounts
   * - 27
     - The model gives every code a pulse from the fitted law, while the transistors give none to codes 0 to 3 at ff, 1.65 V, 70 C, so the trim can keep a code whose first passing code has no pulse
     - high
     - A code with no WWL pulse on the transistors gives none in the model
     - trim and model known-answer tests with pulseless codes
     - trim tests with pulseless codes (codes 0 to 2 without a pulse give code 5); the model takes each code's width from the fit's sweep, 0 for none (model tests); every code pulses at every corner and trim point in CI (pulse_law)
   * - 28
     - At ff, 1.65 V, 70 C the pulse is a small difference of two delays, codes 0 to 3 lose it, and the pulse's tracking from the trim point falls to about 0.76; the ff row passes only because the write fit checks the cell 3.5 ns after its pulse
     - high
     - Every code pulses at every corner, the pulse tracks the cell within 0.9 of the trim point, and the fit checks the cell where write_margin does
     - trim_sweep at each corner's own supply and temperature; write_margin at ff with that fit
     - CI: every code pulses at every corner (pulse_law); tracking 1.014, 0.994, 1.058, 0.887 and 0.924 at tt, ss, ff, fs and sf (write_margin), so fs stays open (pulse_tracking); the write fit reads the cell at the end of the cycle and write_pulse_ratio is 2.02 at ff with it
   * - 29
     - At fs codes 4 to 7 all run past the falling clock, so a pulse law read on the WWL gives P(6)/P(4) = 1.00 there
     - medium
     - The law is judged on the generator's own delay with no clock cut, and at fs the cut pulse must be 1.2 times the loaded row's shortest write in every mismatch sample
     - trim_sweep; write_mismatch at fs
     - pulse_law judges the law on the generator's own delay with a 60 ns high phase at every corner and its trim point, least step 1.45 (CI); the cut pulse at fs in every mismatch sample is not built (cut_pulse_mismatch_fs open)
   * - 30
     - A replica read word line taken from the read decoder's enable leads a real far-end RWL by 0.34 ns at sf, more than a real RBL's whole fall to its trip
     - high
     - A seventeenth decoder output with the real gate chain, wire and loads, the replica cell at its far end with n1 tied high
     - replica timing bench at every corner with mismatch of the read path
     - none yet; read replica timing is later work
   * - 31
     - The proof budget did not add up against the measured costs, and a landing on 2 cores allows 14,400 s of CPU
     - high
     - Budget from measured costs with a reserve, and the levers named: one march deck a corner with no source-stepping operating point, bisections inside one ngspice session, one trim per bench, own rows in decks that run anyway
     - CI's CPU and wall time in a clean clone, and once on 2 cores
     - CI on 2 cores: 11,962 s of CPU and 6,118 s for commit 154222d (12,105 s and 6,418 s for 66c3a98), against 38,074 s and 6,399 s on 8 cores for commit 7d4eeae; 14,503 s and 7,326 s for commit 1c2d15c on a day when the benches it does not touch ran 1.7 times slower (README, Cost); over the plan's budget, now 9,000 s, so ci_time stays open
   * - 32
     - The model's read access added the decoder delay, although the row compares RWL 50% to the sense output
     - high
     - The access starts at RWL 50%; the decoder delay adds to the clock-high time a read needs
     - model at every corner
     - model at every corner in the CI run of 424019b, the access timed from RWL 50% (0.22 to 1.22% against the transistors); CLK to RWL (0.465 to 1.016 ns) adds only to the clock-high time of a read
   * - 33
     - The circuit fault meant to move a model figure failed trim_sweep's transistor row, and with it the trim raised an error, which is no catch
     - medium
     - The fault fails a row of the trim bench as a figure
     - the fault in CI
     - narrow_starving_unit (XMW2 at XMW0's width) fails trim_pulse_law on its figure in CI (1.094 against 1.35 at tt)
   * - 34
     - 1.35 times the tracking floor of 0.9 leaves 1.25% over the specification's 1.2 for any model error, and the law fitted to the tt sweep misses code 3 by 5.7%
     - high
     - The model takes each code's width from the sweep that the fit already runs, and the law stays as the printed step-ratio check
     - trim known-answer tests with a pulseless code; write_pulse_ratio at every corner
     - the model takes PULSE_P0_NS to PULSE_P7_NS from the fit's sweep and the law is printed beside the step ratio (worst error 1.89% at tt); write_pulse_ratio 1.76, 2.78, 2.02, 1.70, 2.30 at tt, ss, ff, fs, sf (CI); the widths depend on the cycle in which the sweep meets each code (pulse_history open)
   * - 35
     - The budget lines did not add up: the march's transient alone is 4,669 s against 4,500 s, and 13 trims of 468 to 655 s need 6,084 to 8,515 s
     - high
     - The write fit's bisections run in one ngspice session, one trim per bench, and a reduced extraction of the array for the march; the total of 12,000 s is the gate
     - CI's printed CPU time; one march deck on the reduced extraction against the full one
     - bisections and the trim_sweep in one session, one trim per bench, the reduced extraction, searches bracketed from the trimmed pulse, the kit's models reduced to each device's bin, larger time steps where the figures stay, latch_timing without re-expansion (design failures, Sign-off over its CPU budget), then the read fit's decoder deck on its read side, kit cells copied per deck, trims searched until every code is decided and larger steps for array_rbl and leakage, then the kit's binned cards cut to those each deck's devices select (Sign-off over the 9,000 s budget); CI on 2 cores 11,962 s of CPU at best against the 9,000 s budget (ci_time open); one bench a corner is blocked by the tool (one_bench_a_corner)
   * - 36
     - The reserve could not hold the drawn periphery and both later modes as decks of their own
     - high
     - Retention inside each corner's march deck, the replica on column decks in mismatch, and the periphery's cost factor on one march deck first
     - CI's CPU when each mode lands
     - none yet; the modes are later work
   * - 37
     - With read replica timing, a done taken straight from the replica sense restarts the precharge and reopens RWL through the rest of the high phase
     - high
     - done is a latch set by the replica sense and cleared by the falling clock
     - replica timing bench, one RWL rise a read
     - none yet; read replica timing is later work
   * - 38
     - Q changes after the falling edge, so a model CLK to Q of decoder delay, access and flip-flop can never agree with the transistors
     - low
     - CLK to Q from the falling edge; the shortest clock-high time of a read from the model beside the transistors
     - model bench at every corner
     - model bench at every corner in the CI run of 424019b: clock high of a read 0.854 to 2.158 ns on the model against 0.859 to 2.163 ns on the transistors (at most 2.1% apart, fs), CLK to Q from the falling edge 0.279 to 0.633 against 0.279 to 0.648 ns; both from the macro's own clock block (read_path), since the row decoder bench's CLK to RWL (0.423 ns at tt) left out the clock block's 0.23 ns
   * - 39
     - Every Q that the model bench times rises, and write_pulse_ratio is the narrowest of five writes, yet the documents gave both without saying so
     - low
     - Both named for what was run
     - the model bench's transistor deck and write_margin read for what they time
     - documents only; no run
