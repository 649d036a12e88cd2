Written by `python3 -m agedlib.peer.charlib --cells sg13g2_inv_1 sg13g2_nand2_1` on commit 66edfa8, with CharLib 1.0.0 and PySpice 1.5 in CharLib's own venv.

# CharLib against agedlib at tt

CharLib is told each cell's function as agedlib recognises it and runs the kit's subcircuit, under its upper-case name, on the kit's tt models at the supply, temperature, thresholds and grid of agedlib's tt library. Its input ramp runs from 0 to 100 % over the index slew, so its 20 to 80 % time is 0.6 of the index. Each CharLib entry is therefore set beside agedlib's table at the same slew and load and beside agedlib's table read at 0.6 of the slew. A CharLib entry whose slew lies outside agedlib's index is left out of that comparison. CharLib writes one timing group for every input and output, which is set beside agedlib's default group of the arc.

| figure | value |
|---|---|
| cells asked for | 2 |
| cells CharLib could not characterise | 2 |
| arc differences | 3 |
| table entries | 0 |

CharLib gave no table values, so only its arcs are compared, as its Liberty would list them from its own test vectors. Its message for each cell is given below.

## Arc differences

- sg13g2_inv_1 A to Y: timing_sense negative_unate in agedlib, none in CharLib
- sg13g2_nand2_1 A to Y: timing_sense negative_unate in agedlib, none in CharLib
- sg13g2_nand2_1 B to Y: timing_sense negative_unate in agedlib, none in CharLib

## Cells that CharLib could not characterise

- sg13g2_inv_1: CharLib failed on sg13g2_inv_1 with exit code 1: IndexError: prop_in_out (log build/peer/charlib/sg13g2_inv_1/charlib.log)
- sg13g2_nand2_1: CharLib failed on sg13g2_nand2_1 with exit code 1: PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed, after ngspice wrote 'Note: Dynamic gmin stepping completed' to stderr (log build/peer/charlib/sg13g2_nand2_1/charlib.log)

## Run time

Each tool ran once with one ngspice thread, on 1 core (6). agedlib's time covers its whole characterisation of the cell, with the index refinement and capacitances. CharLib's covers its capacitances and transients.

| tool | cell | seconds | table entries | seconds per entry |
|---|---|---|---|---|
| CharLib | sg13g2_inv_1 | 46.5 | 196 simulated, none written | 0.237 |
| agedlib | sg13g2_inv_1 | 25.4 | 360 written | 0.071 |
| CharLib | sg13g2_nand2_1 | 3.5 | 0 simulated, none written | none |
| agedlib | sg13g2_nand2_1 | 74.4 | 648 written | 0.115 |
