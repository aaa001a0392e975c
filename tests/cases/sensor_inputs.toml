# Inputs of a wearable sensor channel for the model's rows beyond the specification's tone,
# read by benches/model.py. Levels and amplitudes are in LSB of the differential input.

# DC held with cal_en high for 300,000 conversions after a normal calibration
[dc_hold]
conversions = 300000
# mid-scale, where a resting electrode sits, and an arbitrary level off every large threshold
levels_lsb = [0.0, 123.4]
# a third level this far above c13's decision level (pass B's), inside the window of a dither's
# weight in which the two passes decide c13 differently
c13_threshold_offset_lsb = 0.1

# A -1 dBFS tone whose phase repeats every 100 conversions (1 kHz at 100 kS/s)
[periodic]
conversions = 300000
cycles_per_conversion = 0.01
amplitude_dbfs = -1.0

# A -20 dBFS sine below 1 kHz (470 Hz), which never reaches c11 to c13's decision levels far from mid-scale
[small_slow]
conversions = 300000
cycles_per_conversion = 0.0047
amplitude_dbfs = -20.0

# Self-calibration from reset with cal_en low, frozen figures taken after these many conversions
[selfcal]
checkpoints = [500, 1000, 2000, 4000, 8000]
