# ablat: standard cells for the sky130hs row
#   make         build every cell into build/
#   make test    every unit and script test
#   make verify  signoff's layout and logic checks, and the .mag re-export check
#   make char    Liberty at every corner and Verilog of every cell into build/char/
#   make lib     refresh the committed Liberty and Verilog from build/char/
#   make corners  make lib at all five corners, whatever CORNERS holds
#   make char-reference  sky130_fd_sc_hs__dfxtp_1 characterised and compared with the platform's Liberty
#   make char-bench  seconds of one core for one flop at one corner and for every cell at every corner
#   make pulse-arcs  ab_pgen_1's CLK to P arcs in every committed Liberty against ngspice
#   make compare ab_dfxtp_tspc_1 and ab_dfxtp_sft_1 each beside sky130_fd_sc_hs__dfxtp_1, all extracted
#   make pair-sizing  the pre-layout sizing bench of ab_pgen_1 with ab_dlxtp_p_1
#   make bench-points  the Liberty setup and hold times that the robustness benches apply, into build/benches/
#   make margins  doc/margins.md from the last sign-off's values, with RUN="DATE COMMIT COMMAND" naming that run
#   make clock-slew  max_transition of every CLK and GATE pin from the clock-slew bench at five corners, into build/clock_slew/
#   make skew    the capture and margin benches at sf and fs beside ss and ff, into build/skew/
#   make chain   the chain block, placed and routed into build/chain/
#   make pinaccess  every row cell in four orientations beside its neighbours, routed into build/pinaccess/
#   make block   every block

CARGO ?= cargo
BUILD ?= build
ABLAT := target/release/ablat
SOURCES := $(shell find crates -name '*.rs') Cargo.toml Cargo.lock

PLATFORM = $(FLOW_HOME)/platforms/sky130hs
REFERENCE := sky130_fd_sc_hs__dfxtp_1
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CHAIN := $(BUILD)/chain
CHAIN_NETLIST ?= block/chain/chain.v
PINACCESS ?= $(BUILD)/pinaccess
PINACCESS_LEF ?= $(BUILD)/lef
ALL_CORNERS := tt_025 ss_125 ss_m40 ff_m40 ff_125
CORNERS ?= $(ALL_CORNERS)
CHAR_JOBS ?= $(shell nproc)
MARGINS_OUT ?= doc/margins.md
SKEW := $(BUILD)/skew
SKEW_CORNERS := sf_m40_1v60 sf_125_1v60 fs_m40_1v60 fs_125_1v60 sf_m40_1v95 sf_125_1v95 fs_m40_1v95 fs_125_1v95
SKEW_BESIDE := ss_m40 ss_125 ff_m40 ff_125
comma := ,
space := $(subst ,, )
PLATFORM_LIB = $(PLATFORM)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
LIBRARY = python3 -c 'import sys, tomllib; print(*tomllib.load(open("signoff/ablat.toml", "rb"))["library"][sys.argv[1]])'

.PHONY: all cells lef char lib corners char-reference char-bench pulse-arcs bench-points margins verify verify-mag extract signoff compare reference pair-sizing clock-slew skew chain pinaccess block test clean

all: cells

$(ABLAT): $(SOURCES)
	$(CARGO) build --release --locked

cells: $(ABLAT)
	$(ABLAT) build --all --out $(BUILD)

# refresh the committed LEF from the build
lef: cells
	cp $(BUILD)/lef/*.lef lef/

# every cell at every corner of CORNERS, from the netlists that signoff extract writes,
# each slew index ending at the clock max_transition that the clock-slew bench sets
char: extract clock-slew
	rm -rf $(BUILD)/char
	$(ABLAT) char $(shell $(LIBRARY) cells) --corner $(CORNERS) --jobs $(CHAR_JOBS) --out $(BUILD)/char

# refresh the committed Liberty and Verilog from the build
lib: char
	mkdir -p lib verilog
	cp $(BUILD)/char/lib/*.lib lib/
	cp $(BUILD)/char/verilog/*.v verilog/

corners:
	$(MAKE) lib CORNERS="$(ALL_CORNERS)"

char-reference: reference $(ABLAT)
	rm -rf $(BUILD)/reference/char
	$(ABLAT) char $(REFERENCE) --corner tt_025 --out $(BUILD)/reference/char
	python3 scripts/libcompare.py --ours $(BUILD)/reference/char/lib/ablat__tt_025C_1v80.lib \
		--theirs $(PLATFORM_LIB) --cell $(REFERENCE) --table $(BUILD)/reference/compare.md

char-bench: extract reference
	bash scripts/char_bench.sh $(BUILD)/char_bench $(CHAR_JOBS) $(shell $(LIBRARY) cells)

# signoff's arcs check leaves out the CLK to P fall arc of ab_pgen_1, so we simulate it at every corner
pulse-arcs: extract
	rm -rf $(BUILD)/pulse_arcs
	python3 scripts/pulse_arc_check.py --out $(BUILD)/pulse_arcs --netlist build/extracted/ab_pgen_1.spice lib/ablat__*.lib

# the committed Liberty's setup and hold at the benches' points, with OpenSTA for the pair;
# signoff's rebuilt check holds benches/liberty_points.sp to this
bench-points:
	rm -rf $(BUILD)/benches
	mkdir -p $(BUILD)/benches
	python3 scripts/bench_points.py --out $(BUILD)/benches/liberty_points.sp lib/ablat__*.lib

# margin of every robustness row, cell and corner, and the misses with their pending rows
margins:
	python3 scripts/margins_report.py --run "$(RUN)" --values $(BUILD)/signoff/ablat/spec/values.csv --out $(MARGINS_OUT)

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
	python3 scripts/flopbench.py compare --out build/compare_sft --corner tt_025 ss_125 ff_m40 \
		--flop ab_dfxtp_sft_1 build/extracted/ab_dfxtp_sft_1.spice $(BUILD)/lef/ab_dfxtp_sft_1.lef \
		--flop $(REFERENCE) build/reference/$(REFERENCE).spice $(PLATFORM)/lef/sky130_fd_sc_hs_merged.lef

# five corners, a sharp and a 150 ps CLK edge; table in build/pair_sizing/table.md
pair-sizing:
	python3 scripts/pairbench.py run --out $(BUILD)/pair_sizing

# every CLK transition of the index at the five corners, two ngspice runs at a time, with
# max_transition.toml, report.md and a run folder for each corner in build/clock_slew
clock-slew: extract
	python3 scripts/clock_slew.py run --out $(BUILD)/clock_slew

# capture and margin at the skewed corners and at the specification's corners of the same supply
# and temperature, two runs at a time. The tables are written whatever the rows give, and the
# target then exits with signoff's status.
skew: extract
	rm -rf $(SKEW)
	mkdir -p $(SKEW)
	OMP_NUM_THREADS=1 signoff sim signoff/skew.toml capture margin -j 2 \
		--corner $(subst $(space),$(comma),$(SKEW_CORNERS) $(SKEW_BESIDE)) --out $(SKEW)/signoff \
		>$(SKEW)/sim.log 2>&1; status=$$?; \
	grep -E '^(row|Not) ' $(SKEW)/sim.log; \
	python3 scripts/skew_table.py --config signoff/skew.toml --runs $(SKEW)/signoff/spec \
		--out $(SKEW) $(SKEW_CORNERS) $(SKEW_BESIDE) || exit 1; \
	exit $$status

# the chain block, run in its own folder because OpenROAD and KLayout write to the working directory.
# KLayout 0.30 ignores the keys that name the DEF layer suffixes in sky130hs.lyt, and would stream
# the routing to unmapped layers, so we stream with sky130hd.lyt, whose SKY130 layer map is the same.
chain: cells
	rm -rf $(CHAIN)
	mkdir -p $(CHAIN)
	cd $(CHAIN) && PLATFORM_DIR=$(PLATFORM) CELL_LEF=$(abspath $(BUILD)/lef) NETLIST=$(abspath $(CHAIN_NETLIST)) \
		openroad -exit -no_init $(abspath block/chain/chain.tcl) >openroad.log 2>&1 \
		|| { tail -n 20 openroad.log; exit 1; }
	python3 $(FLOW_HOME)/util/generate_klayout_tech.py --template $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt \
		--output $(CHAIN)/klayout.lyt --reference-dir $(CHAIN) \
		--lef-files $(PLATFORM)/lef/sky130_fd_sc_hs.tlef $(PLATFORM)/lef/sky130_fd_sc_hs_merged.lef $(BUILD)/lef/*.lef
	cd $(CHAIN) && klayout -zz -rd design_name=chain -rd in_def=6_final.def \
		-rd in_files="$(PLATFORM)/gds/sky130_fd_sc_hs.gds $$(echo $(abspath $(BUILD))/gds/*.gds)" \
		-rd seal_file= -rd layer_map= -rd tech_file=klayout.lyt -rd out_file=6_final.gds \
		-r $(FLOW_HOME)/util/def2stream.py >klayout.log 2>&1 \
		|| { tail -n 20 klayout.log; exit 1; }

# the pin access block, whose failure lines name the cell, pin and orientation
pinaccess: cells
	rm -rf $(PINACCESS)
	mkdir -p $(PINACCESS)
	cd $(PINACCESS) && PLATFORM_DIR=$(PLATFORM) CELL_LEF=$(abspath $(PINACCESS_LEF)) \
		CELLS="$(shell $(LIBRARY) cells)" NEIGHBOURS="$(shell $(LIBRARY) abuts)" \
		openroad -exit -no_init $(abspath block/pinaccess/pinaccess.tcl) >openroad.log 2>&1 \
		|| { grep '^pinaccess:' openroad.log || tail -n 20 openroad.log; exit 1; }
	grep '^pinaccess:' $(PINACCESS)/openroad.log

block: chain pinaccess

test: $(ABLAT)
	$(CARGO) test --release --locked
	bash tests/scripts/run

clean:
	rm -rf $(BUILD)
