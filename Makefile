# ablat: standard cells for the sky130hs row
#   make         build every cell into build/
#   make test    every unit and script test
#   make verify  signoff's layout and logic checks, and the .mag re-export check
#   make compare ab_dfxtp_tspc_1 beside sky130_fd_sc_hs__dfxtp_1, both extracted
#   make pair-sizing  the pre-layout sizing bench of ab_pgen_1 with ab_dlxtp_p_1

CARGO ?= cargo
BUILD ?= build
ABLAT := target/release/ablat
SOURCES := $(shell find crates -name '*.rs') Cargo.toml Cargo.lock

PLATFORM = $(FLOW_HOME)/platforms/sky130hs
REFERENCE := sky130_fd_sc_hs__dfxtp_1
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cells lef verify verify-mag extract signoff compare reference pair-sizing test clean

all: cells

$(ABLAT): $(SOURCES)
	$(CARGO) build --release --locked

cells: $(ABLAT)
	$(ABLAT) build --all --out $(BUILD)

# refresh the committed LEF from the build
lef: cells
	cp $(BUILD)/lef/*.lef lef/

verify-mag: cells
	bash scripts/verify_mag.sh $(BUILD)

extract: cells
	signoff extract signoff/ablat.toml

verify: verify-mag extract
	signoff run signoff/ablat.toml --only drc,abutment,lvs,pex,lef,original,logic

signoff: extract
	signoff run signoff/ablat.toml

# the platform flop, extracted from the platform's GDS as signoff extracts ours
reference: build/reference/$(REFERENCE).spice

build/reference/$(REFERENCE).spice: scripts/extract_reference.tcl
	mkdir -p build/reference
	cd build/reference && CELL=$(REFERENCE) magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../scripts/extract_reference.tcl </dev/null >extract.log 2>&1 \
		|| { tail -n 5 extract.log; exit 1; }

compare: extract reference
	python3 scripts/flopbench.py compare --out build/compare --corner tt_025 ss_125 ff_m40 \
		--flop ab_dfxtp_tspc_1 build/extracted/ab_dfxtp_tspc_1.spice $(BUILD)/lef/ab_dfxtp_tspc_1.lef \
		--flop $(REFERENCE) build/reference/$(REFERENCE).spice $(PLATFORM)/lef/sky130_fd_sc_hs_merged.lef

# five corners, a sharp and a 150 ps CLK edge; table in build/pair_sizing/table.md
pair-sizing:
	python3 scripts/pairbench.py run --out $(BUILD)/pair_sizing

test: $(ABLAT)
	$(CARGO) test --release --locked
	bash tests/scripts/run

clean:
	rm -rf $(BUILD)
