# Build and check the dithered SAR ADC.
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps sizing generated layout convert test unit signoff clean

all: deps sizing generated cosim layout

include rtl/rtl.mk
include crossings/crossings.mk
include model/model.mk
include flow/flow.mk

# Python packages, pinned
deps: build/deps.done
build/deps.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# gm/ID, switch and delay tables
sizing: build/sizing/done
build/sizing/done: build/deps.done sizing/spice.py sizing/gmid.py sizing/switch.py
	mkdir -p build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing
	for corner in tt ss_cold ff_hot; do $(PYTHON) sizing/switch.py $$corner || exit 1; done
	touch $@

# The array netlist and the controller's nominal weights come from the plate sizes, and the
# sampler's stress deck from the sampler.
generated: deps
	$(PYTHON) sizing/array_check.py --svh rtl/sar_weights.svh --netlist design/cdac.sp
	$(PYTHON) benches/sampler_frames.py
	git diff --exit-code -- rtl/sar_weights.svh design/cdac.sp benches/sampler_frames.sp || { echo "generated files were stale; commit them"; exit 1; }

# The drawn array, each plate checked against the kit's own cap_cmim before the GDS is kept.
# The picture layout/cdac.png is made here from the GDS and committed.
KIT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/layout/cdac.gds layout/cdac.png
build/layout/cdac.gds: build/deps.done layout/cdac.py layout/check_plates.py sizing/array_check.py
	$(PYTHON) layout/cdac.py --gds $@.new
	$(KIT_KLAYOUT) klayout -zz -r layout/check_plates.py -rd gds=$@.new
	mv $@.new $@
layout/cdac.png: build/layout/cdac.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

# Whole converter on the eight DC inputs at one corner, nominal devices only, and its table of codes
convert: deps cosim layout
	signoff sim signoff/adc.toml conv_dc --corner $(CORNER) --samples 0 --out build/convert > build/convert.log
	@printf '%-10s %6s %6s\n' "input (V)" ideal code
	@awk '/^input / { for (i = 3; i < NF; i++) value[$$i] = $$(i + 1); printf "%-10s %6.1f %6d\n", $$2, value["ideal"], value["code"] }' build/convert/spec/conv_dc/$(CORNER)/command.log | grep . \
	  || { echo "no codes in build/convert/spec/conv_dc/$(CORNER)/command.log"; exit 1; }

test: all unit rtl-test signoff

unit: deps generated
	$(PYTHON) -m pytest -q tests

# The sizing tables are not inputs of the sign-off, so with -j the long runs start without them.
signoff: deps generated cosim layout
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
