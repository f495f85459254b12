# Test inputs

The files in this folder are test inputs written for the project's tests.
None of them is a simulation result.

| File | Content |
|---|---|
| half_latch.v, half_latch.spice | small netlist pair for the Verilog to SPICE converter |
| datasheet/values.csv | sign-off values of two rows for the datasheet table generator |
| blocks_tt_example.json | block results of one corner in the format of `python3 -m dolstep.blocks`, with plausible typical values typed in (finest charge 0.1 fC for the first OTA and 2 fC for the second, comparison 2.35 ns, offset -0.09 mV, noise 0.35 mV, input capacitance 95 fF) |

The charges of blocks_tt_example.json follow the sign of the circuit. A
CMP_P pulse pulls OUTP - OUTN down, so its charges are negative, and a CMP_N
pulse's are positive. Each list of level charges runs from AMP bit 0, the
coarsest level, to the finest, with one value for each of the three output
levels.
