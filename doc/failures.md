# Design failures

Each entry is a failure met while building NAMRA, with its cause and the fix.

## Cell: no write 1 at fs within a 3 ns pulse

With MN1 0.42/1, MN3 0.42/2 and MN4 2/0.15 the DC window at fs, 1.35 V, 0 C was 85 mV, yet a 3 ns and then an 8 ns WWL pulse left the cell at 0. Rising WWL couples n2 about 0.4 V above VDD through MN3's gate, and MN4 with n1 near 0.6 V carries only 0.23 uA there (35 nA/um in the fs gm/ID table at VGS = 0.6 V), so n2 takes over 10 ns to fall. The DC window says nothing about this speed. We widened MN1 to 1.2 um (ceiling up 30 mV), shortened MN3 to 1 um (half the gate coupling) and widened MN4 to 6 um. The write-1 time at fs is now 5.8 ns. The cost is a ratio current of 25 uA per cell at tt, over the 20 uA budget of the plan.

## Write-window bench counted a slow write as lost

The first bench sampled n1 7 ns after the pulse. At fs a correct write 1 is still regenerating through the weak MP1 then (n1 at 0.73 V), and it was counted as a failure. The bench now samples just before the next pulse, 12 ns after WWL falls, and prints the write-1 time beside the count.

## RNM lobe finder returned zero on a good butterfly

Counting sign changes of the distance between the curves missed the two stable points, which sit at the ends of the sweep where the curves only touch. A lobe is now a run of one sign closed at both sides by a crossing, and an end counts as a crossing only where the curves meet there.

## March over its CPU budget

Four cycles of the whole macro took 194 s of one core at tt, so the 65 cycles would take about 45 minutes against a budget of 20. Most of that came from the 20 ps print step of the deck, which ngspice also takes as the largest time step. With a 200 ps step the four decks of the first split took about 3,600 time points each instead of 18,000. The march now runs as two decks in parallel, each started from the expected contents by .ic and each comparing all 256 cells at its end, so a failed write or a disturb late in a deck still counts.

## Sign-off runs killed for memory

The kit's models copy their binned model cards into every transistor instance, so a whole-macro deck takes about 3 GB before it simulates. Five corners of the march started together ran the machine out of memory and ngspice was killed. The macro decks of a run now share four machine-wide slots, and the sign-off runs six benches at a time.

## WWL droop over budget at fs

With a 24 um output PMOS the WWL far end drooped 32.8 mV at fs with 8 cells writing 0, against a budget of 30 mV. The driver's on-resistance (about 245 ohm at 1.35 V) dominates and the wire adds about 4 mV. The PMOS is now 36 um and the middle predriver 4/8, for 23.5 mV. At tt and ff the same case droops 31 and 34 mV, where the budget does not apply.

## Sense inverter trip below 0.7 VDD

The first sense inverter (2/0.15 over 0.42/0.15) tripped at 0.51 VDD. Even an 8 um PMOS over a 4 um long NMOS reached only 0.60 VDD at ss, because a trip at 0.7 VDD needs the PMOS in weak inversion at 1.35 V. We kept 4/0.15 over 0.42/2, which trips at 0.56 VDD at ss, to limit the gate load on RBL. Reads of 0 keep RBL above 1.32 V at every corner run, so the lower trip costs no margin there.

## Replica bias collapsed at fs, cold

A follower load that was switched from VDD pulled the replica output down to 0.53 V at fs, 0 C, so the starving current fell about 78 times where the cell's write slows 4.3 times. A diode load (two 0.42/10 nfets in series) replaced it, and the follower stays on.

## Starved stages tracked the wrong corner

Starving devices at L = 0.15 ran 4 times faster at sf than at tt, while the write is only 1.6 times faster there. They are now 0.5 um long.

## Pulse law too flat

With the clock switch at the top of the starved stage, its output shared charge with the starving channels, and the pulse spanned only 0.45 to 1.09 ns over all codes. The switch moved to the foot. The foot node then floated up to 0.58 V between pulses and its fall kicked the replica output down by a code-dependent 13 to 37 mV, so a small leaker on that node and a 0.5 pF MOS capacitor on the replica output were added. An unstarved start stage cancels the fixed delays, which had held P(2)/P(0) near 1.2.

## Code 7 outlasted the clock

With a 1 um reset PMOS the code-7 pulse ran 1.6 ns past the falling clock. The gated clock is now the third input of the output NAND3, so the falling clock always ends the pulse.

## Long single device failed its operating point

A single nfet of L = 20 um gave a singular matrix at ss. It is now two L = 10 um devices in series.

## Write data changed under a high word line

A write pulse cut by the falling clock keeps WWL high about 1.3 ns past the edge at fs, while the write data latches opened four gates after the edge. The next cycle's data then reached WBL with the old row still selected. The write address and data latches now take their clock from the latch clock ORed with the write pulse delayed two gates, so they open only after the pulse has ended. The write_margin bench builds its data clock the same way.

## Row not written at fs with the trimmed pulse

At fs, 1.35 V, 0 C the trimmed pulse was cut by the falling clock at 9.4 ns, and with 16 cells on the word line 5 of 16 cells were still not written when the next cycle started (0-to-1 cells at 0.76 V, and the single 1 of 0x8000 at 0.51 V). A lone cell needed 5.8 ns to write a 1 there. We changed both the cell and the clock budget. MN1 went from 1.2/1 to 2.4/1, which brings a lone cell's write 1 at fs down to 4.31 ns (write_window, fs). The WWL output PMOS went from 36 to 144 um, which cuts the far-end droop of 15 cells writing 0 to 21 mV at fs (row_decoder). The clock is now high for 15 ns of its 20 ns period. The falling clock still cuts the code-5 pulse at fs, which would run 23.8 ns on its own delay (write_pulse_idle, fs), but now at 14.4 ns, which is 1.98 times the loaded row's shortest write and above the 1.56 that the trim's largest guard can ask for. A pulse that ends on its own delay was not taken, because it must still be capped before the next rising edge and the falling clock already gives that cap. The row now writes at fs with the trimmed pulse 1.98 times its shortest writing pulse, and every cell of the 16 mismatch samples is written (write_margin and write_mismatch, fs).

## Hold race in the input latches at ss

In CI the march at ss read and wrote correctly in its first cycles and then stopped: from cycle 2 every read returned 0x0000, and 240 of 256 cells ended wrong. read_access at ss failed the same way. The latch clocks were delayed copies of CLK. At ss, 1.35 V, 70 C the read latch clock rose 0.68 ns after CLK and the write latch clock 1.19 ns after it, while the inputs change 1.05 ns after CLK, so the write address and data latches were still open and a write took the next cycle's address and data (WWL0 fired instead of WWL1 in cycle 1). The read address, write address and write data latches now have their own clock gates, which close from the first stage of the clock input and open only after the delayed clock, and on the write side the write pulse, has fallen. latch_timing prints the setup and hold time of both ports on the macro's own clock tree.

## Loaded word writes slower than a lone cell at fs

The replica follower models a lone cell, while 15 cells writing 0 beside a written 1 pull the word line down through their ratio current. At fs, where MN4 works near threshold, the far-end 1 of 0x8000 over 0s needed 1.30 times as long as the same 1 written over 1s (7.30 ns against 5.62 ns, write_loading, fs), against 1.10 at most. Three changes were tried on the schematic at fs:

| Change | Loaded over lone | Loaded write | Lone write | Cost |
|---|---|---|---|---|
| WWL output PMOS 36 to 144 um (built) | 1.30 | 7.30 ns | 5.62 ns | driver area |
| MN3 0.42/2 instead of 0.42/1 | 1.171 | 8.28 ns | 7.07 ns | every write 1 slower |
| MN3 0.42/4 | 1.099 | 10.97 ns | 9.98 ns | an 8 ns pulse writes only 3 of 4 transitions at fs |

MN3 carries the ratio current, but it also helps MN1 lift n1 during a write 1, so a weaker MN3 cuts the droop and slows every write 1 alike. A slower write at tt would also move the first writing code of the trim above 3. The built design keeps MN3 at 0.42/1, and the row stays open at 1.30. The trimmed pulse still writes the loaded row at fs with 1.98 times its shortest writing pulse.

## Write benches stalled at the end of a bench pulse

The write_margin bench at tt stopped with "timestep too small" at the end of a 7.025 ns bench pulse, whatever the integration method, while its largest step was the 10 ps print step. A 50 ps largest step lets the solver pass that edge, and the row benches now use it.

## Glitch window shorter than a cut write pulse

The march excluded each addressed word line from the glitch figure until 1.5 ns after the falling clock. At fs the trimmed pulse is cut by the clock and the addressed WWL was still at 0.6 to 0.96 V at that moment, so the figure (959 mV) was the row's own pulse, not a glitch. The measure now runs in Python on the word-line traces. Each line's own window opens 0.5 ns before the edge of a cycle that addresses it and closes once its pulse has fallen below 5% of VDD and stopped falling, and at the latest 0.5 ns before the next edge, so a pulse that runs into the next cycle still counts there.

## Operating point of the whole macro at sf

The first same_row deck at sf spent its whole 30 minutes in ngspice's dynamic gmin stepping and never reached the transient. The direct Newton iteration fails on the whole macro with its cells set by .ic at some corners, and gmin stepping then crawls over about 3,000 transistors. Every whole-macro deck now skips gmin stepping (option gminsteps=0) and takes source stepping, which found the operating point at sf in seconds; the same deck then ran in 88 s of transient.

## Drawn cell still had the old MN1

The first extraction after MN1 went to 2.4/1 failed LVS: every MN1 of the layout was still 1.2 um wide, because the layout script kept its own copy of the sizes. It now reads them from the cell netlist. With MN1 at 2.4 um the row that holds MN1 and the MN4 fingers grows by 1.2 um, and the cell went from 4.285 x 4.650 um (19.93 um2) to 4.285 x 5.850 um (25.07 um2). DRC and LVS pass again.

## Extracted array slowed the macro decks

With the extracted array a macro deck carries 8,324 more capacitors and 1,024 more transistor fingers. same_row at sf then took 219 s of transient CPU against 102 s on the schematic array, and its operating point needed source stepping, which took 378 s with ngspice's default sparse solver. Merging the fingers saved only 6% of the transient, and moving the coupling capacitors to ground 37%, which would no longer be the extracted array, so neither was kept. The decks now solve with KLU, which cut the operating point to 130 s and the transient of same_row at sf to 79 s, and the march at every corner costs about 930 s of transient CPU for both of its decks.

## Macro decks killed for memory

With five machine-wide slots, the macro decks of three corners ran beside latch_timing decks (1.6 GB each), write decks and mismatch samples, and the kernel killed three macro decks for memory. A macro deck with the extracted array holds 3.7 GB, and the slots now leave 9.5 GB for the other benches, which gives three slots on this 23 GB machine.

## March engine compared Q the cycle it arrived

The first cut compared Q against the expected word at the rising edge right after the macro drove it. Since Q changes only after the falling edge at 15 ns, the compare and the first-failure logic had 4 ns, and the flow's slow corner (ss, 1.35 V) missed setup by 2.73 ns. Q now goes straight into a register, and the compare follows one cycle later.

## Row decks spend their time loading the models

A write attempt of 9 ns on the row deck took 6 s, and a run of 0.05 ns took 5.5 s, so nearly all of it is loading the kit's models and the operating point. The write fit therefore sweeps all eight codes in one transient, changing the code in the low phase before each write, and brackets each bisection from one long-pulse run. It still costs about 210 s of CPU at tt; running each bisection inside one ngspice process would remove most of the rest.

## Model read fit, AC points in a control loop

The read fit first took the RBL load from AC runs inside an ngspice `while` loop. Each `ac` run makes a new plot, so the loop counter and the bias, held as vectors, vanished after the first run and the deck stopped with "no such variable". The deck now lists each AC point on its own lines with its bias typed in, from VDD down to 0.4 VDD, which covers the sense trip at every corner seen.

## Model read access 19% slow at sf

The first model bench run at sf gave 0.543 ns against 0.454 ns for the transistors on the extracted array, over the 15% limit, while tt read 7.9% and ss 0.7%. The read fit integrated C/(I_read - I_keeper) from VDD down to the sense trip, with the RBL load from AC points. Near the trip the sense inverter's gain multiplies its input capacitance, and the AC point at 0.77 V read 162 fF against 16 fF at VDD, so the integral counted a Miller peak that the falling RBL passes before the output moves. That charge belongs to the sense delay, which the fit already measures from the trip crossing. The read current now comes from the column deck's own transient discharge (VDD to the trip, with the extracted RBL wire), and the DC integral is kept only as a printed check.

## Model read access that only returned the column's own time

The read fit of "Model read access 19% slow at sf" took the read current from the column deck's own discharge, so the model's C dV / I gave back that deck's time whatever the capacitance, trip and keeper were (NAMRA design review, finding 26). The model now integrates the discharge itself from quantities measured on their own (namra/read_fit.py, model/namra_macro.sv): the RBL charge from VDD to the trip, the read current of MN2 and MN4 as a DC table over the RWL and RBL voltages, driven by the far-end RWL edge of a run of the macro's clock block and read decoder, the keeper current, the sense trip and the sense delay. Three things went wrong on the way, found in development runs at tt and sf:

- The old integral's capacitance was a small-signal one. With the sense output held low, the charge that the column takes from VDD to the trip is 10.93 fC at tt, 16.3 fF over the swing, plus 15.4 fF of extracted wire: 31.75 fF. The AC points gave 45.6 fF, since the point nearest the trip read the sense inverter's Miller peak (95.8 fF at 0.857 V at tt, 162 fF at 0.771 V at sf), which is narrow, and the linear interpolation spread it over the 0.13 V between two of the eight points. With the charge and the DC table on the column deck's own RWL edge, the integral read 0.2400 ns against the deck's 0.2417 ns at tt.
- A first check at sf read 0.296 ns against 0.247 ns. The table's sweeps were appended to one file, which an earlier run in the same folder at another supply had already filled, so the table held two runs and the current at one RWL level came from the other. Each RWL level now writes its own file, which is removed before the run, and the fit refuses sweeps whose RBL points differ. The same check then read 0.2470 ns against 0.2474 ns.
- The model's clock-high time of a read came out 1.065 ns against 1.318 ns on the transistors at tt, and its CLK to Q 0.2375 ns against 0.404 ns. The delays came from the row decoder bench and the column deck, which drive their clock straight from a source. In the macro, CLK passes two inverters to CLKI, which carries the 16 read columns, the write pulse generator's clock gate and the delay chain, and the read enable is a minimum NAND2 and a 2/4 inverter: CLK to the far-end RWL is 0.657 ns there against the bench's 0.423 ns. The read fit now runs the macro's own clock block, read decoder and read columns from the CLK pin through the macro decks' kit buffer (read_path), and the model gives 1.301 ns and 0.407 ns against the transistors' 1.318 and 0.404 ns (model bench, tt, CI run of 424019b). The datasheet's CLK to far-end RWL row now gives that path; before, it gave the bench's.

The column deck first ran the DC sweeps beside the ramps and the read, and each DC point solved every circuit of the deck: 21 s at tt against 5 s before. The sweeps now run in a deck of their own (4 s), the charge and the read in another (5 s), and the read path takes 7.6 s without the write drivers (10 s with them, for 0.3% on CLK to RWL). In the CI run of commit 424019b the model then read 0.22 to 1.22% from the transistors at the five corners, the clock-high time of a read at most 2.1% (fs) and CLK to Q at most 2.3% (ss).

## Write fit at fs, first pulse too short

The model bench at fs stopped with "a 8 ns pulse does not write" on the loaded word, because 0x8000 over 0s needs 7.3 ns of far-end WWL at fs, 1.35 V, 0 C and the far end sees less than the bench pulse. The long-pulse run that brackets each bisection is now 13 ns, inside the 15 ns high phase.

## No write pulse at the shortest codes at ff

trim_sweep at ff, 1.65 V, 70 C stopped with "no pulse": codes 0 to 2 raised no WWL at all, because the starved delay ended before the start stage that cancelled the fixed delay, so the AND never opened. The write fit took such a code as a width of 0 and the model gave it no write. The generator of "Write pulse that tracks the cell" below has no start stage, and every code pulses at every corner (pulse_law).

## Trim in mismatch samples

In the first CI run with the trim, write_mismatch failed in every sample: the trim reads the process from the first line of signoff's header to print its conditions, and a mismatch run names its sample there ("* fs sample 1"), which the parser refused. It now accepts a sample number after the corner, with a known-answer test.

## Pulse law fit at its lowest offset

A rerun of write_mismatch at fs stopped in one of 16 samples with "the law's offset ran to the end of its range". At fs, 1.5 V, 27 C code 7 is cut by the clock and stays out of the fit, and in that sample the least-squares offset of the always-on device went below the scan's lowest value of 0.001 units. The always-on device always carries some current, so the fit now keeps the offset at that positive bound and reports its worst error, and only an offset at the top of the range still fails.

## Write fit reads the shortest write long at fs

At fs, 1.35 V, 0 C the write fit gave 7.14 ns for a lone write 1 and 8.97 ns for the loaded word, against 5.62 and 7.30 ns from write_loading on the same row. The decks differ only in their timing. The fit checks n1 at 0.7 VDD 3.5 ns after its bench pulse ends, and write_loading checks it late in the cycle, 14 ns after. A rerun of the fit's failing 6.00 ns lone attempt with a longer transient showed that the far-end cell had flipped. At the fit's check time n1 was 0.53 V with n2 at 0.36 V, and n1 reached 1.28 V by 20 ns and 1.35 V by 39 ns. After WWL falls only MP1 lifts n1 at fs, so a completed flip is still below 0.7 VDD at the fit's check, and the fit takes it for a failed write. A fit that checks the cell 19.5 ns after the clock edge, as write_loading does, was built and run (commit 6896aa5). At fs, 1.35 V, 0 C it gives 5.62 ns lone and 7.30 ns loaded, the figures of write_loading. At the ff trim point (1.5 V, 27 C) it reads the loaded write at 0.552 ns instead of 0.596 ns, so code 2 passes on the model and the trim picks code 4. At ff, 1.65 V, 70 C that code gives a far-end pulse of 0.315 ns against a shortest write of 0.302 ns, a write_pulse_ratio of 1.04 against the limit of 1.2 (write_margin, ff, clean-clone run of 6896aa5, stopped after that bench). Codes 0 to 3 give no pulse at all at ff, 1.65 V, 70 C, because the starved delay there ends before the start stage, so the two codes of the trim's guard do not cover the shift of the low codes from the trim point to ff. The fit therefore keeps its check 3.5 ns after the pulse, which asks a write to bring the cell near its level soon after WWL falls and keeps the ff trim at code 5. A later check needs a start stage that tracks the starved delay at ff, which is open in `signoff/pending`. With the generator of "Write pulse that tracks the cell", every code pulses at ff and the fit now reads the cell at the end of the cycle: the ff trim picks code 3, whose pulse at ff, 1.65 V, 70 C is 2.03 times the row's shortest write, and fs gives 1.66 (write_margin, clean-clone run of commit 48da95d).

## Sign-off run failed on the project's CI, passed in a clean clone

The project's CI run of commit 5d09950 ended `SIGNOFF FAIL` on its spec check after 5,797 s, and the part of its log that was kept shows no failing item. A clean-clone run of the same commit here (`HOME=$(mktemp -d) CI=true bash .ci/run`, 8 cores) passed in 5,523 s with every figure as before. Its bench folders show what was closest to a limit: the model bench at ff took 25 of its 30 minutes and at ss 22, most of it waiting for a macro slot, and the march at fs waited 38 minutes for its first slot and ended after 72 of its 90. The slots were taken by whichever waiter polled first, so a deck that asked early could be passed over again and again. A time-out of a queued macro bench is therefore the likely cause, but the failing item was not seen, so it is not proven. Fix: the slots are given first come first served by a ticket queue (tests/test_slots.py), every bench with a macro deck has 90 minutes as the march has, and `.ci/run` repeats the failing lines at its end so that a cut log still names the item. A clean-clone run with these changes, of commit 54807f0, passed in 5,143 s with the same figures, and its spec check took 4,780 s against 5,232 s before.

## Schematic MN4 was not the drawn MN4

A first write_margin run on row 15 of the whole extracted array at fs wrote no 1 at all, even with a 13 ns bench pulse, while the schematic row wrote with 7.28 ns. The first node that differed was n2: after WWL rose it fell from 1.61 V to 1.08 V in 4 ns on the extracted row against 1.52 V to 0.64 V on the schematic row, with n1 at the same 0.63 V. The schematic had MN4 as one 6 um device, and the layout script drew it as five fingers of 1.2 um, which LVS passes as one parallel device. The kit's models are binned by finger width, and near threshold (fs, 0 C, VGS 0.6 V, VDS 0.7 V) five 1.2 um fingers carry 0.28 uA against 1.02 uA for one 6 um device, so every schematic figure of the write 1 was for a device that was not drawn. Fix: the cell netlist gives MN4 as fingers (w=2.4 m=2), the layout script draws one finger for each of m, and the drawn cell matches the simulated one. On a schematic row at fs, 1.35 V, 0 C, bench pulses gave shortest writes of 8.5 to 9 ns with two 2.4 um fingers (n2 on the shared middle diffusion), 10 to 11 ns with three and 9 to 10 ns with one, so two were drawn. The extracted row is still slower than the schematic row: with two fingers a 12 ns pulse left one cell unwritten (dev runs, fs), since the drawn wiring adds 2.8 fF to n2 and 1.8 fF to n1, 0.3 fF of it between them. A run with every capacitor on n1 and n2 of row 15 left out wrote the loaded word 0x8000 at fs in 8.98 ns against 13.04 ns with them, and one without only the 0.3 fF between n1 and n2 of each cell in 11.48 ns (bisections on the extracted row at fs). The wiring was not what could be cut most. MP1's gate is the largest load on n2 (0.42 x 1 um), and once n2 starts to fall MP1 lifts n1. With MP1 at 0.42/0.5 the loaded word wrote in 10.01 ns and at 0.42/0.3 in 8.32 ns, while MP2 at 0.42/2 (14.13 ns) and MN3 at 0.42/0.5 (13.28 ns) were slower. MP1 is now 0.42/0.3. Its drain then sits left of MN3's, so an li bar joins them, and MN3's wide gate stops short of MP1's diffusion. A stronger MP1 slowed the write 0 at ff, where n2 must rise through MP2 before WWL falls or MP1 lifts n1 back. The cut row's shortest write at ff went from 0.41 ns (MP1 0.42/1) to 0.55 ns, set by the 1-to-0 cells, and MP2 at 0.42/0.5 brought it to 0.36 ns with 9.34 ns at fs (both with every word of write_margin, devices changed in the extracted row). The write window at fs is then 126 mV (write_window, fs), and the cell is 3.670 x 5.850 um (21.47 um2), its width set by MP2's distance from the RWL stack. write_margin now writes row 15 cut from the extracted array, and write_margin_extracted checks that cut against the whole array at fs: both read a shortest write of 13.03 ns there before the MP1 change (dev runs).

## Trim on schematic cells too low for the drawn row at ff

With the drawn cell's MN4 and the shorter MP1, the trim at ff (1.5 V, 27 C on the model) found code 2 passing and chose code 4. At ff, 1.65 V, 70 C that code gives a far-end pulse of 0.317 ns, which left 14 cells of row 15 cut from the extracted array unwritten, while its shortest write lay between 0.33 and 0.47 ns (write_margin, ff, dev run). The model's write side had been fitted on schematic cells, whose writes are shorter than the drawn row's, so the trim chose a code that the drawn cells cannot use. The write fit now runs on the cut row, as write_margin does. Its first run on the cut row stopped at tt with "no passing bound": the far-end cell's n1 fell 0.13 ns after WWL rose in a write 0, yet a 0.53 ns pulse left the cell at 1, because n2 had not risen before WWL fell and the stronger MP1 lifted n1 back, and 0.8 ns wrote it. The bisection's high bound now doubles until it passes, with a known-answer test.

## Sign-off over its CPU budget

A clean-clone run of commit 7d4eeae took 6,399 s on 8 cores and 38,074 s of CPU against the plan's proof budget of 12,000 s, so it could not land on 2 cores within CI's 120 minutes. Three cuts were made and measured, each on its own bench before the whole run.

The first was the trim. Its write fit ran about 28 separate row decks, and each spent most of its time expanding the kit's device subcircuits. Every bisection, the trim_sweep's codes and write_loading's searches now run inside one ngspice session that changes the sources by `alter` between transients (namra/session.py). At tt the fit gave the same shortest widths to the fourth decimal and the same code 5, and one trim took 449 s of CPU against 560 s before, with the machine loaded by other runs (write_margin, tt). write_mismatch trimmed once in each of its 16 samples. It now trims once at the corner's nominal process and draws the 16 samples itself, with the kit's mismatch switch and seeds 1 to 16 as signoff's own samples do, in 1,274 s against about 16 trims of 484 to 655 s. write_margin_extracted repeated write_margin's trim at fs and is now part of write_margin there.

The second was the array's extraction. Magic's 8,324 capacitors each sit on a different pair of nets, so merging them per pair gains nothing. The project's netlist (namra/extraction.py) keeps every coupling between lines, between n1 and n2 of a cell and between a cell node and its own word lines, and puts every other coupling to ground on both sides at full value. It keeps 3,572 capacitors and every net's whole capacitance. On the two decks of the march at tt it read the same bits and the same glitch within 0.4 mV, and the transient took 762 s of CPU against 904 s. The rest of the transient is device evaluation, so grounding every coupling was no faster.

The third was the macro decks' setup. `rusage all` on read_access at tt showed 98 s and 3.0 GB for the expansion of the kit's models (each of about 3,300 transistors copies its 48 binned model cards) and 35 s for the operating point, which the plan had taken for most of the cost. Only the energy deck spent long there (230 s at tt). Every macro deck now starts from .ic on every storage node and runs `tran uic`, the march is one deck a corner, and the Q-hold and same-row cycles run in that deck after the march's own compare, which removes five decks of each. The model bench reads its transistor access from a 46 ns deck of one read of 0 and one of 1 (98 s of transient against 233 s), and read_access, energy and the march read the same figures within 0.1%, 0.5% and 1 mV at tt.

With all three in, the clean-clone CI run of commit d54746f took 17,061 s of CPU and 3,118 s on 8 cores, and read every figure of the run of 12d33ab before it. That is still 1.42 times the budget. What remains is mostly transient that the rows need: the march at 1,116 to 1,219 s a corner (740 to 760 s of it its deck's transient), write_margin at 651 to 1,043 s, the model bench at 413 to 492 s, and a trim of 269 to 363 s in each of 13 benches. The budget stays open in `signoff/pending`.

A fourth cut came with the new write pulse: write_margin starts its search from the trimmed pulse, which writes, and a quarter of it, and trim_sweep from the widths of the last code that fails and the first that writes, instead of from 0.05 and 18 ns. That saves three to four runs of a 130 ns row deck. trim_sweep at tt took 388 s of CPU against 674 s, and write_margin 3,373 s at the five corners against 3,806 s. The answers stay within the search's tolerance of 0.02 ns. With it, the clean-clone run of commit 48da95d took 15,869 s of CPU and 2,767 s on 8 cores without the array's configuration, still about 1.3 times the budget.

A fifth cut went after what the others had left: the expansion of the kit's models, the largest time step, and re-expansion between runs. Each was measured on one bench at one corner before the whole run, and every figure it moved is given here.

- `rusage all` on the march deck at tt, run to 2 ns only, gave 210 s of subcircuit and parameter expansion (3.55 GB), since each transistor instance carries every binned model card of its device. ngspice's HSPICE mode (`set ngbehavior=hs` in a `.spiceinit` in the folder where the deck starts, namra/session.py) keeps only the card that each instance's W and L select: 82 s and 3.10 GB, and the whole march read the same bits, cell levels and word-line glitch. A write-fit row deck expands in 4 s against about 12 s and gave the same widths to the last digit. The read fit's column deck was the exception: its DC sweeps took 13 times the Newton iterations in that mode (70 s against 5 s at tt, the same figures), so it starts with `ngspice -n`.
- `tran TSTEP TSTOP` takes TSTEP as the largest step (Tool notes for NAMRA, ngspice). The march's 200 ps print step made 5,810 of its 14,873 time points full-length steps through quiet phases. A 1 ns largest step read the same bits, levels within 10 uV and the same glitch (54.88 mV) at 10,472 time points and 553 s of transient against 666 s at tt, and the same glitch at ff (50.22 mV) at 10,380 time points against 15,099. A relative tolerance of 5e-3, trtol 14 or the trapezoidal method would have saved 20 to 35% more, but moved the glitch to 43.3, 47.9 and 79.6 mV, so none was kept. The row decks of the write benches went from a 50 ps to a 200 ps largest step (0.72 of the CPU at tt; the fit's widths moved by 0.007 ns at most, within its 0.02 ns tolerance; 500 ps and 1 ns gave the same as 200 ps). The row decoder bench, with a 20 ps step over 130 ns, now runs trtol 1 with a 200 ps step: 1,426 time points against 6,617, delays within 0.5% and falls within 3% at tt. The same trtol stopped the macro's read deck on a time step too small at its first picosecond (trtol 1 and 3 at tt; 2 ran), since that deck starts by `uic` (trtol 2 ran, 0.4189 ns, but a setting that runs between two that stop was not kept). The read decks instead take a 100 ps largest step at the default trtol: the model's read of 1 at tt took 0.4207 ns against 0.4181 ns with the 20 ps step (0.6% slower), at 741 time points against 2,389. Energy kept its 100 ps step, since 500 ps moved it by 0.65%.
- The row decks of the write benches run at a relative tolerance of 3e-4 against 1e-4. The write fit at tt moved by 0.01 ns at most (lone write 1 0.757 against 0.754 ns, loaded 0.985 against 0.987 ns, write 0 0.299 against 0.290 ns), within its search's 0.02 ns and within what two bisection paths at 1e-4 gave (0.290 and 0.282 ns for the write 0), at 0.84 of the CPU. 1e-3 had moved the write 0 by 5%.
- latch_timing expanded its devices again before each of its 15 runs (`alterparam` needs `reset`), about 12 s a run. It now moves each input's edges by `alter` of its source: 206 s against 381 s at ss, with the hold and setup within 1 ps (write hold 0.1934 against 0.1924 ns) and every other figure the same.
- The first latch_timing without `reset` measured nothing at ss: `alter @v$pin[pwl]` read `$pin[pwl]` as an index into the variable pin, so no input moved, and the `save` list, which `reset` had dropped before, left out v(vdd), so the supply level and every threshold after it were empty. The sources are now altered as `alter v$pin pwl = [...]` and vdd is saved; a failed run shows as unmeasured rows, not as figures.
- The write fit's bisection starts from the far-end cell's flip time under the long pulse (0.55 to 0.9 of it for a write 1, 2 to 4 times it for a write 0, against the shortest writes found at 0.62 to 0.81 and 2.4 to 3.6 times in the fits of the run of 45dd91f), one run fewer a case, and a high bound that doubles to the long pulse is no longer run again.

With the fifth cut in, the clean-clone CI run of commit adc3b3b (before the read decks' 100 ps step and the write decks' tolerance of 3e-4) took 12,349 s of CPU and 2,090 s on 8 cores, and the run of commit 66c3a98 on 2 cores under `taskset -c 0,1` took 12,105 s of CPU and 6,418 s, within CI's 120 minutes but 105 s over the budget. Runs for the datasheet took the other six cores of the machine during the first 45 minutes of that run, and its march decks took 871 to 1,005 s of CPU against 800 to 927 s in the 8-core run, so the budget stays open in `signoff/pending` with that figure. The 8-core run of commit 1811f86 (documents only over 66c3a98), alone on the machine, took 10,538 s of CPU and 1,853 s.

## Sign-off over the 9,000 s budget

The 2-core run of commit 66c3a98 took 12,105 s of CPU, and a slower machine of the same kind took 16,992 s and 8,605 s on 2 cores for the same circuits, past CI's 120 minutes. The plan's proof budget is now 9,000 s of CPU on the machine where the run goes.

The plan's lever, one command bench a corner that trims once and prints the march, the write margin, and at their corners the energy and the read access, cannot be built: signoff takes a row's figure only from the bench that the figure's prefix names. A probe bench `combo` that printed `other.b = 2` for a row on `other.b` failed with "there is no [[bench]] named other yet", and the locked rows name march.bit_errors and write_margin.pulse_ratio at every corner, energy.e_cycle_pj at tt and read_access.t_access_ns at ss. The four benches stay, each with its own trim, and the item stays in `signoff/pending` with a reason that starts with 'tool:'. The cuts below were measured each on one bench at one corner, with other runs on the machine, so their CPU figures scatter: the write fit's sweep deck at tt took 28 to 46 s of CPU in three runs, and its copy with the kit cells of the third cut below 24 and 32 s. Where the CPU is unsure, the count of runs or time points is given.

- Device bypass (`option bypass=1`), which skips a device whose terminal voltages have not moved: on the write fit's sweep deck at tt the transient took 30.1 s against 38.2 s, but the far-end pulse of code 2 moved from 1.3253 to 1.4236 ns (7%), and codes 1 to 5 by 5 to 8%. Not kept.
- The read fit ran the whole row decoder bench for one figure, CLK to the far-end RWL: 130 ns with the write decoder, its 340 fF word lines, 32 cells and their WBL drivers, 38 s of CPU in each of 18 trims and model fits. It now runs that bench cut to its read side and to the fifth read (namra/read_fit.py): 7.4 s, and 0.4233 ns against 0.4235 ns at tt, 1.5 V, 27 C.
- Every deck that the project's Python writes included the kit's whole cell library (16,225 lines) for two or three buffers, and reading it took 1.8 s of each ngspice start (4.7 s against 2.9 s to the end of parsing, row deck at tt). The deck now includes a copy of the cells it uses, made at run time in its own folder (namra/session.py). The sweep deck gave the same widths and cell levels to the last digit.
- The trims of the march, energy, write_mismatch and the trim bench need only the code. Their write fit now runs its sweep first and stops each shortest-write search once no code's far-end width lies between its failing and passing bounds, which decides every code as the full search would (write_fit.search). The model bench still searches all three to the 0.02 ns tolerance. write_margin's tracking takes the largest of the three at the trim point, so its trim searches the loaded write 1 to the tolerance and the other two as bounds with that value among the critical widths, and would search again to the tolerance any whose bound came back above it (write_fit.largest_first). At tt the trim bench's fit ran 15 row runs against 23, with the same code 3, first passing code 1 and pulse widths, and write_margin's trim gave the same loaded write 1 (0.9849 ns), code and tracking.
- array_rbl ran its 24 ns at the 10 ps print step as the largest step: a 100 ps largest step took 22 s of CPU against 99 s at tt, with the load 20.57 fF against 20.69 fF (0.6% less).
- leakage ran 200 ns at a 0.1 ns largest step for currents that are flat after a few ns: a 2 ns largest step took 42 s against 129 s at ff, with 0.030316 against 0.030314 uA.
- latch_timing bisected each input's capture from 2 ns before and after the clock edge over 12 halvings, 15 runs for a 1 ps step, where every setup and hold of the CI run lay within 0.2 ns. It now starts from 1 ns before and after and halves 8 times, 11 runs for a 7.8 ps step. At ff the read hold went from 0.0773 to 0.0805 ns, the write hold from 0.0942 to 0.0927 ns, the read setup from -0.0258 to -0.0259 ns and the write setup from -0.0309 to -0.0260 ns.
- Measured and not changed: the whole-macro deck spends about 100 s before its transient, 56% of it in string compares while the kit's device subcircuits expand (perf on the march deck at tt, run to 0.4 ns), which grows faster than the number of devices; removing the deck's .ic lines did not change it. The march's trtol 14 had moved the glitch before (Sign-off over its CPU budget), so it was not tried again.

With these cuts in, the clean-clone CI run of commit 154222d on 2 cores under `taskset -c 0,1`, with nothing else on the machine, took 11,962 s of CPU and 6,118 s, against 12,105 s and 6,418 s for commit 66c3a98, and read the same figure on every row except those of the cuts above (the RBL load, the leakage and the input hold). The benches that the cuts changed by their counts took less (array_rbl 44 s against 231 s, leakage 20 s against 104 s, faults 95 s against 155 s, latch_timing 377 s against 421 s, the march 4,471 s against 4,657 s, write_margin 1,976 s against 2,097 s), but others took more for the same or fewer runs: the model bench 2,021 s against 1,774 s, write_mismatch 793 s against 648 s, trim_sweep 353 s against 255 s and pulse_law 303 s against 199 s, and the model bench's read access deck took 38 to 83 s of transient against 35 s in a single-bench run at tt the same day. The machine ran that much slower than in the run of 66c3a98, so the cuts do not show in the total, which stays 2,962 s over the budget in `signoff/pending`. The clean-clone run of commit 2f7792e on 8 cores, whose only change in code takes the decoder deck's measure lines from the bench and gives the same deck, took 12,575 s of CPU and 2,346 s with the same figures. What is left is the march's transient (626 to 692 s a corner at 61 to 68 ms a time point), about 100 s of expansion before each of the 12 whole-macro decks, and a trim in each of 13 benches.

The expansion was looked at once more after that run, not changed: `listing e` of the march deck at tt, run to 0.4 ns, holds 69,161 model cards for its 3,455 transistors, since each instance of a kit device subcircuit gets its own copies of the cards, and the expansion took 118 s of CPU and about 3.1 GB. A third attempt against the budget was then measured on that deck, outside the flow. Its 3,455 transistors come in 29 sizes of nfet_01v8, 14 of pfet_01v8 and 2 of pfet_01v8_hvt, which select 29 of the 144 binned cards of those three devices, and a copy of the kit's models_fet.spice with only those 29 cards of the three (every other line as the kit has it), included by a copy of signoff's header in place of the kit's file, cut the expansion from 111 s to 19 s of CPU and the memory from 3.1 to 1.0 GB. A 30 ns transient of the march deck at tt gave the same 150 time points and the same values to the last digit on Q0, Q1, WWL0, RWL0, WWL1, RWL1 and CLK. The deck's device sizes came from one expansion with the kit's cards (`listing e`), so a deck had to find them without that expansion before the cut cards could save anything.

Every deck that the project's Python writes now does so (namra/cards.py, through session.kit_deck). A first ngspice pass on the same deck, in its own folder, includes a copy of models_fet.spice with one unbinned stand-in card for each model name and writes `listing e` to a file, which must end with the deck's .end line: 3 to 4 s for a whole-macro deck. The deck then includes a copy of signoff's header whose models_fet.spice is a copy of the kit's with only the cards whose closed bins (widened by a millionth) hold a device's length and its width or its width a finger, each card unchanged and in the kit's order, so every card that ngspice could pick for a device is still there, and a device that no card holds stops ngspice with "could not find a valid modelname" (a test drops a device's card and sees it). Measured against the previous commit in a worktree, both runs side by side at tt:

- 20 ns of the march deck: the same raw file of every node to the byte, 58 s of CPU and 1.07 GB against 174 s and 3.1 GB.
- The trim bench: the same code, least step ratio and first passing code, the same 38 result files of the write fit to the byte, and 157 s of CPU against 238 s.
- The march bench: the same levels and word-line files to the byte, every row figure the same, 1,219 s of CPU against 1,474 s.

Decks whose header switches the kit's mismatch on keep the kit's whole file. A write_mismatch sample (seed 3, tt) with the cut cards gave other cell levels (column 4 after the first write: 0.389 against 0.361 uV): in HSPICE mode the thresholds that the devices draw from the seed follow the cards that their subcircuits carry, and `listing e` gave the first eleven devices the same delvto and the twelfth to the fifteenth, the last ones compared, others. The cut cards would have drawn 16 new samples; the kit's file keeps the 16 of the last runs, at about 18 s more expansion a sample.

The clean-clone CI run of commit 1c2d15c on 2 cores under `taskset -c 0,1`, with nothing else on the machine, was green with every row met that the run of 154222d met and every figure that the README and the datasheet give unchanged (the same two rows open on `signoff/pending`), but took 14,503 s of CPU and 7,326 s, 126 s past CI's 120 minutes. The machine was slow that day: the benches that the commit does not touch took 1,269 s against 737 s (latch_timing 630 against 377 s, rnm 132 against 42 s, row_decoder 99 against 44 s), and the march's transient 85 to 110 ms a time point against 61 to 68 ms; two 20 ns runs of the same march deck half an hour apart took 58 and 80 s of CPU. The benches that the cut touches took less or grew less than those (the model bench 1,587 against 2,021 s, the trim bench 142 against 190 s, read_access 144 against 188 s, energy 369 against 409 s, the march 5,834 against 4,471 s with its transient 4,832 against about 3,300 s), except write_margin, 2,853 against 1,976 s. The clean-clone run of commit 892f76f on 8 cores that evening, which also gives the write pulse's operating-point deck the cut cards (the same node levels), took 13,717 s of CPU and 2,493 s with the same figures wherever they were compared. The three attempts are spent and ci_time stays open in `signoff/pending` with its best figure, 11,962 s; what is left is the march's transient, a trim in each of 13 benches, and write_margin's searches.

## Write pulse bias kicked by a start without operating point

With the macro decks started by `tran uic` and only the replica output set by .ic, the replica node was kicked 12 mV high at the first step and was still there at the first clock edge, because the node settles over hundreds of nanoseconds. The deck writer now solves the operating point of namra_write_pulse alone at the deck's trim code (about 0.5 s) and sets every one of its nodes by .ic, which leaves the replica 1.5 mV from its DC level at the first edge at tt and sf. ngspice gives no warning for an .ic on a node that does not exist, so a test resolves every .ic path against the cell netlists.

## Same-row bench wrote the data its row already held

The same_row bench wrote 0xAAAA into row 5, which held 0xAAAA from the checkerboard, so no cell of that row flipped, although its comment said every cell did. The same-row cycles now run after the march in its deck and write 0x5555 over row 5's 0xAAAA, and 0x8000 over a cleared row 6.

## Trim bench figure voided by its own failure

The circuit fault of the write pulse generator (a starving device of the wrong width) makes code 0 pass the model, and the trim then raised an error. signoff voids every figure of a command that exits non-zero, so the fault was caught by a crash and not by a row. The trim bench now prints the fit's least step ratio before its search and reports a search with no failing start or no passing code without raising. Its row trim_first_passing_code is then left unmeasured and fails, and the fault fails trim_pulse_law on its figure (1.01 against 1.35 at tt). The benches that need the code still fail when the search does.

## Same-row write 0 lost at ff

With the same-row cycles in every corner's march deck, the write of 0x5555 into row 5 while row 5 was read left its 8 cells written from 1 to 0 at 1 at ff, 1.65 V, 70 C, and the next read of row 5 read them as 1 (march, ff, clean-clone run of commit 12d33ab). tt, ss, fs and sf wrote every cell. A probe of the same-row cycle with the trimmed code 5 at ff against tt showed where they part. The read raises RWL first and the cell, which holds 1 with n2 at 0, discharges RBL to 0 V through MN2 and MN4. The write pulse then pulls n1 to 0, but n2 is tied through MN2 to the discharged RBL of about 20 fF and must lift it too. At ff the far-end pulse is 0.56 ns and ends with n2 at 0.21 V, below the trip, so MP1 lifts n1 back to 1.65 V within 1 ns. At tt the 2.1 ns pulse keeps n1 low until n2 has passed the trip, and the write completes. A same-row cycle is outside the specification, and no other row is disturbed. The rows same_row_cells and same_row_reads now hold at every corner and stand in `signoff/pending` at ff. A write pulse that keeps its length to ff, or a comparator of the two row addresses that holds RWL low in a same-row cycle, would close it. The generator of "Write pulse that tracks the cell" keeps the pulse's length to ff (code 3, 0.73 ns at ff against 0.56 ns for the old code 5), and every same-row cell is written at every corner (march, clean-clone run of commit 48da95d).

## Write pulse that tracks the cell

The start stage that cancelled the fixed delay had one unstarved device with its gate at VDD. Going from the trim point to ff, 1.65 V, 70 C it sped up less than the starved stage, so the pulse, their difference, fell to 0.14 to 0.47 of its trim-point width and codes 0 to 2 lost it. The cell's shortest write falls to 0.556 of its trim-point value there (schematic row, bench pulse, checked at the end of the cycle), so the tracking was 0.25 to 0.85. Runs of the generator alone on each code at the five trim points and the four other corners (a development sweep, not a bench), against that row's shortest writes at the same nine conditions, took it to the netlist of today:

- The start stage's device on the replica bias, like the starved stage. Every code pulsed at every corner and the tracking was 0.91 to 0.97, but at fs, 1.35 V, 0 C the start stage itself took 11.6 ns of the 15 ns high phase, so the pulse that the clock cut would have been about 3 ns against a shortest write near 7 ns.
- The starving devices at l = 0.5: at ff, 1.65 V, 70 C the starved delay fell to 0.46 of its trim-point value against the cell's 0.556 (tracking 0.83). At l = 1, MN1's length, it falls to 0.51 to 0.58.
- With no start stage, the step ratio came from stepping the delay capacitance with the code as well as the starving current, C(c + k) / I(a + 7 - k). A MOS capacitor switched off by holding its channel end at VDD still loaded sout with about a third of its capacitance, since its gate to bulk stays in depletion, and code 7 was only 3.8 times code 0. One switched at its bottom plate by an NMOS let that plate float, sout coupled it to -0.6 V, and the junction then clamped it, so the off capacitor loaded the second half of the fall.
- Transmission gates between sout and each capacitor isolate it when off. With every gate the same size, the 4-unit capacitor was RC-limited and code 4 gave a shorter pulse than code 3 at ff and sf. The gates now scale with their capacitor.
- With that generator the tracking was 1.007 at tt, 1.18 at ff and 0.818 at fs (write_margin, single-bench runs), against the row's 0.9. From the fs trim point to fs, 1.35 V, 0 C the row's shortest write grows 5.23 times (9.035 against 1.728 ns, row 15 cut from the extracted array) and the pulses of codes 2 to 4 only 4.28 to 4.54 times (pulse_law, fs). A replica sink of four times the current (two l = 2.5 devices in series instead of l = 10) puts vrep about 40 mV lower and nearer the starving devices' threshold, so the starved delay follows a fall of the supply more steeply: codes 2 to 4 grow 4.77 to 4.87 times at fs while ff keeps 0.56 against the cell's 0.49 (generator alone). The starving widths grew by a quarter to keep P(0) near 0.7 ns at tt. The tracking at fs then rose to 0.888 (write_margin, fs, single-bench run) and sf stayed at 0.923.
- Starving devices of l = 1.5 and 2 at the same W/L (generator alone) gave codes 2 to 4 no more growth at fs (4.68 to 4.86 times) and let sf fall to 1.36 to 1.52 against its cell's 1.59, so they were not kept. The cell's write 1 at fs slows with its MN4/MP2 trip as well as with MN1's ceiling, and the replica sees only the ceiling, so the tracking at fs stays open in `signoff/pending` with its figure.

The generator alone now gives step ratios of 1.78 to 2.01 at the nine conditions, tracking of 0.95 to 1.02 at ss, ff and sf and 0.89 to 0.98 at fs against the schematic row, and a start 0.39 to 0.70 ns after CLK. The figures of record are the rows pulse_every_code, pulse_law_corner, pulse_law_trim_point (pulse_law, every corner) and pulse_tracking (write_margin, every corner).

## Narrow starving unit no longer caught

The circuit fault of the write pulse generator drew XMW2 at XMW1's width. With the delay capacitors stepped by the code as well, that left the least step ratio at 1.41 at tt, above the row's 1.35, so the fault would not have been caught. The fault now draws XMW2 at XMW0's width (2 um): code 4 then leaves more starving width on than code 3 and the least step ratio is 1.11 (generator alone at tt).

## Write pulse shortens over consecutive cycles

In the clean-clone run of commit 48da95d the trimmed code-3 pulse on the cut row at tt was 2.18 ns in write_margin's first write and 1.70 ns in its fifth, and the model bench's sweep at ss gave code 4 a width of 5.79 ns against 6.71 to 7.27 ns in write_margin's static run. Probing the generator alone at tt with code 3 on a 20 ns clock showed the cause. vrep stands at 0.758 V before the first edge and climbs by 35 mV over eight cycles, and the pulse falls from 2.13 to 1.58 ns. Each pulse couples charge into vrep through the starving gates, from vx, which rises to about 150 mV in every low phase, and from sout. The source follower at once restores a kick that pulls vrep down, but only the diode sink pulls a kick up back, so the kicks ratchet vrep up until the sink balances them. The previous generator, with a quarter of the starving gate area, did the same on a smaller scale: code 5 fell by 9% over eight cycles with vrep 8 mV up. pulse_after_idle compares pulses 1 us apart and misses it. The march passes at every corner with the trimmed codes, but the model's width of each code depends on the cycle in which the fit's sweep meets it, and at tt the trim passes code 1 on a width (1.016 ns) above its steady value. A larger sink conductance, a dummy that injects the opposite charge into vrep, or a buffer that drives vrep both ways would remove it. This is open in `signoff/pending`.
