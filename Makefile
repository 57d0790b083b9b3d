# ablat: standard cells for the sky130hs row
#   make         build every cell into build/
#   make test    every unit and script test
#   make verify  signoff's layout and logic checks, and the .mag re-export check

CARGO ?= cargo
BUILD ?= build
ABLAT := target/release/ablat
SOURCES := $(shell find crates -name '*.rs') Cargo.toml Cargo.lock

.PHONY: all cells lef verify verify-mag extract signoff test clean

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

test: $(ABLAT)
	$(CARGO) test --release --locked
	bash tests/scripts/run

clean:
	rm -rf $(BUILD)
