# Model noise seeds that neither differed nor repeated

The model's comparator seeded its noise on a rising edge of rst_n, which a fresh simulation never sees, so seeds 1 and 2 gave the same codes (0 of 4,096 differ). Moving the reseed to the start of each record made the seeds differ, but a record with the same seed as the one before it gave its codes shifted by one frame (tests/test_model_seed.py failed).

## Cause

A record starts wherever the last one stopped, often between a frame's sample and its conversion. That frame is not captured, but its strobes drew the first numbers of the new seed.

## Fix

The noise restarts from the record's seed at the record's first captured sample. tests/test_model_seed.py now passes with one seed repeating its 400 codes exactly and another seed changing most of them, and every record of the model bench gets its own seed from the seed of its run and its place.
