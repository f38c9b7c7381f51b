# node-settle: build, characterise, test and sign off.

JOBS ?= 2
BUILD := build/cmake
BIN := $(BUILD)/node-settle
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: run test deps build unit netlists characterise signoff clean

run: deps build netlists characterise

test: run unit signoff

deps:
	scripts/timed.sh deps scripts/install-deps.sh

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	scripts/timed.sh build cmake --build $(BUILD) -j $(JOBS)

# NETLISTS
netlists: build/extracted/sky130_fd_sc_hd__dfxtp_1.spice build/kit/sky130_fd_sc_hd__dfxtp_1.spice \
          build/models/tt.spice

build/extracted/sky130_fd_sc_hd__dfxtp_1.spice:
	signoff extract signoff/node-settle.toml sky130_fd_sc_hd__dfxtp_1

build/kit/sky130_fd_sc_hd__dfxtp_1.spice: $(KIT_SPICE)
	mkdir -p $(dir $@)
	awk '/^\.subckt sky130_fd_sc_hd__dfxtp_1 /,/^\.ends/' $< > $@.tmp
	grep -q '^\.ends' $@.tmp
	mv $@.tmp $@

# The tt section's model files, included directly, for the plain decks in tests/cases
build/models/tt.spice: $(COMBINED)
	mkdir -p $(dir $@)
	awk -v dir=$(dir $<) '/^\.lib tt$$/ { on = 1; next } /^\.endl tt$$/ { on = 0 } \
	  on && /^\.param/ { print } on && /^\.include/ { print ".include " dir $$2 }' $< > $@.tmp
	test $$(grep -c '^\.include' $@.tmp) -gt 0
	mv $@.tmp $@

# CHARACTERISATION
characterise:
	$(BIN) plan --count
	scripts/timed.sh characterise $(BIN) run -j $(JOBS)


unit:
	scripts/timed.sh unit ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff:
	scripts/check-pending.sh signoff/pending
	scripts/timed.sh signoff signoff run signoff/node-settle.toml

clean:
	rm -rf build/cmake build/run build/failed
