# Drivers against boosted plate switches

The first sampler_frames run at ff_hot put 1.73 V between gate_n and bp_n0 across xs0 of side n, 1.9 ns after the falling edge of 5 in a −1 V frame at a 0.55 V input common mode. The smaller plate switches of the p side reached 1.55 to 1.63 V at the same edge of a +1 V frame.

## Cause

samp fell and the drivers turned on at the same clock edge. The drivers need two gate delays to pull a plate, while the boosted gate needs the guard, the bootstrap's bottom plate and the charging switch before it falls below vin. The long-channel switches of c0 to c5 are far weaker than their drivers, so the plates went to vss while the gate still sat at vin + vdd.

## Fix

The bottom-plate switches now follow samp and a delayed copy of samp_top (nand of the two into sampb). They open a few ns after the top-plate switches, so bottom-plate sampling keeps its order, and about 150 ns before the drivers turn on. At the start of tracking the same delay lets the drivers release the plates before the switches close. bottom_open_ns in sampler_frames prints the delay from rising edge 5 at each corner.

The first delay used two inverters with 2u channels. The fast samp_top edge coupled through their channel onto the slow node and pulled it 74 mV below vss, 1.39 V across the delay devices at ff_hot. The delay is now a 260 kohm rhigh resistor into 25 fF between two plain inverters.

With the change, no pair peaks at the falling edge of 5 any more, and the worst pair at ff_hot moved to the start of tracking (1.515 V, xs1 of side n, sampler_frames). That case has its own note, on plate switches overstressed at the start of tracking.
