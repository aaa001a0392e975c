# comp_noise files not found at 0.40 V

When the comparator benches were extended down to 0.40 V, the first comp_noise run at tt (`signoff sim signoff/adc.toml comp_noise --corner tt`) failed in its post step with no file noise_0.4.txt.

## Cause

The deck names its files after the common mode as written in its foreach list (noise_0.40.txt), while measure/noise.py read the list as numbers and rebuilt each name with `{:g}`, which prints 0.4. The two agreed only while every value had no trailing zero.

## Fix

read_common_modes now returns each line as the bench wrote it together with its value, and the file names use the written text. The deck lists 0.40 again, and the same run gives 111.19 uV at tt as before the change.

The first .ci/run after that fix (commit 38665a7) failed every model row, because benches/model.py built the same loop over the common modes itself and still expected bare numbers. Both now call `noise.estimates_in`, and the model bench at tt gives the same figures as before (`signoff sim signoff/adc.toml model --corner tt`: sndr 60.49 dB, inl 0.302 LSB).
