# Design failures

Each entry is a failure met while building NAMRA, with its cause and the fix.

## Cell: no write 1 at fs within a 3 ns pulse

With MN1 0.42/1, MN3 0.42/2 and MN4 2/0.15 the DC window at fs, 1.35 V, 0 C was 85 mV, yet a 3 ns and then an 8 ns WWL pulse left the cell at 0. Rising WWL couples n2 about 0.4 V above VDD through MN3's gate, and MN4 with n1 near 0.6 V carries only 0.23 uA there (35 nA/um in the fs gm/ID table at VGS = 0.6 V), so n2 takes over 10 ns to fall. The DC window says nothing about this speed. We widened MN1 to 1.2 um (ceiling up 30 mV), shortened MN3 to 1 um (half the gate coupling) and widened MN4 to 6 um. The write-1 time at fs is now 5.8 ns. The cost is a ratio current of 25 uA per cell at tt, over the 20 uA budget of the plan.

## Write-window bench counted a slow write as lost

The first bench sampled n1 7 ns after the pulse. At fs a correct write 1 is still regenerating through the weak MP1 then (n1 at 0.73 V), and it was counted as a failure. The bench now samples just before the next pulse, 12 ns after WWL falls, and prints the write-1 time beside the count.

## RNM lobe finder returned zero on a good butterfly

Counting sign changes of the distance between the curves missed the two stable points, which sit at the ends of the sweep where the curves only touch. A lobe is now a run of one sign closed at both sides by a crossing, and an end counts as a crossing only where the curves meet there.

## March over its CPU budget

Four cycles of the whole macro took 194 s of one core at tt, so the 65 cycles would take about 45 minutes against a budget of 20. The march now runs as four decks in parallel, each started from the expected contents by .ic and each comparing all 256 cells at its end, so a failed write or a disturb late in a deck still counts.

## WWL droop over budget at fs

With a 24 um output PMOS the WWL far end drooped 32.8 mV at fs with 8 cells writing 0, against a budget of 30 mV. The driver's on-resistance (about 245 ohm at 1.35 V) dominates and the wire adds about 4 mV. The PMOS is now 36 um and the middle predriver 4/8, for 23.5 mV. At tt and ff the same case droops 31 and 34 mV, where the budget does not apply.

## Sense inverter trip below 0.7 VDD

The first sense inverter (2/0.15 over 0.42/0.15) tripped at 0.51 VDD. Even an 8 um PMOS over a 4 um long NMOS reached only 0.60 VDD at ss, because a trip at 0.7 VDD needs the PMOS in weak inversion at 1.35 V. We kept 4/0.15 over 0.42/2, which trips at 0.56 VDD at ss, to limit the gate load on RBL. Reads of 0 keep RBL above 1.32 V at every corner run, so the lower trip costs no margin there.
