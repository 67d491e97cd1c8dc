# Loop bench: model compared on a committed parameter file

## What failed

The loop bench compared the transistor loop with the real-number model run on the committed parameter file of its corner (`model/params/CORNER.txt`). That file came from an earlier model bench run, not from the netlist the loop bench was given. With C1 changed to 10 pF in a copy, the loop bench still compared with a 21.3 pF model and raised no error, so `model_agreement` could pass on a filter that the transistors no longer had.

## Fix

The loop bench now runs the model bench's characterisation itself, in the folder `model/` of its run folder and through its own header and netlist:

- the filter, the DC points, the bias start, the divider delays and the ring table first;
- then the detector and pump (table, idle and enable decks, guard) at the loop's preset, while the transistor runs go on.

It writes `model_params.txt` in the run folder, logs the measured parameters and lists them in `loop_report.txt`, and runs the model on that file in the band of the transistor runs (`phase_step` takes the band). No bench reads `model/params/` to judge a row. `make model-params` still writes those files for the logic bench, from the same characterisation.

The ring table also replaces the loop bench's own ring fit. Its band choice is the model's (the crossing of 4.0 GHz nearest vmid), so both loops run in the same band, and the settling run's behavioural ring and divider take the table and the divider delays that the model takes. At tt the table read 4.1375 GHz at 0.325 V in band 2 against 4.1379 GHz from the fit, and the divider delays add up to 116.9 ps against the 117.06 ps that the ten-cycle run measured (Loop bench: model against the transistor loop).

A unit test evaluates the filter of a netlist with C1 at 21.3 pF and one with 10 pF through ngspice, as the bench does. The two parameter files differ in `filter_c1`, and the model's answers to the same 40 ps step differ by more than 2 ps within ten cycles.
