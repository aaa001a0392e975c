# Converter runs stopped by their time limit

In the first clean-clone CI run with the model, all six conv_dc runs were stopped by the sign-off at their `minutes = 40` limit and gave no figures. The same run was shared with `make model-seeds` and a controller flow on the same eight cores.

## Cause

Each conv_dc run now adds the model's two parameter decks to its own deck, about 25 minutes of one core in all, and the sign-off starts every bench at once. With the model runs and the controller flow beside them, each converter run got less than a core, and took over 40 minutes of wall time. An earlier local run, which started the parameter decks beside the converter's deck, put 21 ngspice processes on eight cores at the start and took 2688 s for the rows.

## Fix

The parameter decks run after the converter's deck, so that a bench uses one core, and conv_dc has `minutes = 70`, the model bench 45 and the flow 45. In the next clean-clone CI run (commit d019961) each conv_dc run took 30 to 32 minutes and the whole run 2712 s, which is still over the plan's aim (ci_time in signoff/pending). An earlier `signoff sim signoff/adc.toml conv_dc --corner tt` met a plain bug: the first version of conv_dc with the model reused the name of the model's parameters for the valid times and stopped after its deck; it now keeps them apart.
