# March self-test engine

The engine in rtl/namra_bist.sv runs March C-, {⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0)}, with the checkerboard background (0x5555 in even rows, 0xAAAA in odd rows) as 0 and its inverse as 1. It uses the macro's two ports at once. Within an element, the cycle that reads row k writes the new data into the row read one cycle before, so each row is read before it is overwritten and the read row never equals the write row. The last write of an element shares a cycle with the first read of the next, except at the turn to descending order, where both fall on row 15 and take a cycle each. A run takes 96 cycles, with 80 reads and 80 writes. The first element runs upward and the last downward. A start pulse begins a run, and done rises three cycles after the last read. Q is registered at the rising edge after the macro drives it and compared one cycle later, since it arrives only after the falling edge of the read cycle. An unknown bit on Q counts as a mismatch.

| Port | Direction | Width | Function |
|---|---|---|---|
| clock | in | 1 | Macro clock, rising edge |
| reset | in | 1 | Synchronous reset, active high |
| start | in | 1 | Starts a run when the engine is idle |
| write_enable | out | 1 | WE of the macro |
| write_address | out | 4 | WA of the macro |
| write_data | out | 16 | WD of the macro |
| read_enable | out | 1 | RE of the macro |
| read_address | out | 4 | RA of the macro |
| read_data | in | 16 | Q of the macro |
| busy | out | 1 | High from start until done |
| done | out | 1 | Run complete, held until the next start or reset |
| pass | out | 1 | Every read matched, valid with done |
| fail_address | out | 4 | Row of the first mismatch |
| fail_bit | out | 4 | Lowest mismatching bit of that read |

TRIM is set by the tester and not by the engine.

The bench in rtl/tb/namra_bist_tb.sv compares every macro input cycle against the March C- table of the project's vector code, and runs the engine around the model, around a memory of its own, and around that memory with one stuck cell. The stuck cells are listed in namra/bist_run.py. Each run also counts the output bits that are X or Z after a synchronous reset, and one run resets the engine in the middle of a pattern before a full run.

The flow in flow/ takes the engine through the stock OpenROAD flow on sky130hd with a 20 ns clock and a 5% derate. Its slow corner is ss at 1.35 V and -40 C, the lowest supply of the range, and its fast corner is ff at 1.65 V and -40 C. The read data inputs arrive 16 ns after the rising edge, after the macro's falling edge at 15 ns.
