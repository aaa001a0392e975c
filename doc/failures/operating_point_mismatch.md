# Operating point lost in a mismatch sample

The third mismatch sample of conv_dc at tt stopped before its first time step in a CI run: ngspice's dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient was aborted with "Transient op failed, timestep too small". The other two samples and the three corners ran. The same deck with only an operating point still had not solved after 400 s.

## Cause

conv_dc started from the operating point with vdd and vref already up, every control low and the SR latch, the bootstraps and the sampler's enable delay free to settle anywhere. The same sample had solved before the preamplifier was biased from vdd and the sampler and drivers got their delay stages. We did not find which of these changes tipped it, and with the third sample's mismatch no homotopy found a solution of this many-state circuit.

## Fix

conv_dc now ramps vdd and vref from zero in 100 ns, as at power-up. The operating point with every source at zero is trivial, and the circuit then finds its own state during the reset and the settling frame. With the ramp, the same deck of the third sample ran its first 1.5 us in 31 s. The settling frame and the reset are unchanged, and the power window still starts at the first measured frame.
