# node-settle: build, characterise, test and sign off.

JOBS ?= 2
BUILD := build/cmake
BIN := $(BUILD)/node-settle
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

RELEASE_CONFIG := config/node-settle-release.toml
RELEASE_REPORT := reports/release/study_bench.md

.PHONY: run test deps build unit netlists characterise digest signoff release clean

run: deps build netlists characterise

test: run unit digest signoff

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

# The committed release report must name the inputs of this tree.
digest:
	scripts/timed.sh digest scripts/check-digest.sh $(BIN) $(RELEASE_CONFIG) $(RELEASE_REPORT)

signoff:
	scripts/check-pending.sh signoff/pending
	scripts/timed.sh signoff signoff run signoff/node-settle.toml

# RELEASE
# Every cell at every corner on 8 workers unless JOBS is given (make release JOBS=4), resuming
# from build/cache, then the release sign-off whole. The reports name the run and its input digest.
release: JOBS = 8
release: deps build netlists
	$(BIN) --config $(RELEASE_CONFIG) plan --count
	scripts/timed.sh release-characterise $(BIN) --config $(RELEASE_CONFIG) run -j $(JOBS)
	scripts/timed.sh release-signoff signoff run signoff/node-settle-release.toml

clean:
	rm -rf build/cmake build/run build/failed
