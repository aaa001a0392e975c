# Tracking time constant read from the bottom plate

The first sampler_track timed the input step on the bottom plate of c13 alone and gave 1.3 ns at ss_cold, faster than at tt. With a slow top-plate switch the whole capacitor rides up with the input through the capacitive divider, so the bottom plate crosses 63% early while the sampled charge is still far from settled. The bench now times the voltage across c13 (bottom plate minus top plate), which is the quantity sampled. The same run then read 28.7 ns and exposed the slow top-plate switch.
