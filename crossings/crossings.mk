# Crossed corners, outside CI: each block's shortest bench at the crossings, and the whole
# converter at the edges of the input common mode. Every run leaves build/crossings/RUN.log,
# failures too; `make -j4 crossings` runs four at once.
CROSSING_CORNERS := ff_hot_low ss_cold_fastpass ff_hot_slowpass
CROSSING_BENCHES := comp comp_noise sampler_track sampler_frames dacdrv_settle
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)@$(corner))) \
	$(foreach bench,conv_cm_low conv_cm_high,$(foreach corner,ff_hot ss_cold,$(bench)@$(corner)))

.PHONY: crossings
crossings: $(CROSSING_RUNS:%=build/crossings/%.log)
	@for log in $^; do echo "== $$log"; grep -E '^(row |[a-z_]+ [a-z_0-9.]+: |input )' $$log || echo "no figures: see $$log"; done

build/crossings/%.log: deps cosim
	mkdir -p build/crossings
	bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	signoff sim crossings/adc.toml $$bench --corner $$corner --samples 0 --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; mv $@.part $@; echo "exit status $$status" >> $@
