# LUDEL build and checks. `make` builds the cells and prints their design
# figures; `make test` runs the unit tests, the build and the sign-off.

SHELL := /bin/bash
CELLS := ludel_delay ludel_disc ludel_pump
# The loop is netlisted after its cells, whose symbols it places; it has no
# layout yet, so it stays out of CELLS and of signoff's cell list.
SCHEMATIC_CELLS := $(CELLS) ludel_loop
# Cells whose design figures bin/ludel figures prints
FIGURE_CELLS := ludel_delay
LUDEL := bin/ludel
SIGNOFF_CONFIG := signoff/ludel.toml

.PHONY: all build extract schematic layout figures install unit signoff test clean

all: build install figures

build: extract schematic layout

extract:
	@$(LUDEL) extract

schematic:
	@for cell in $(SCHEMATIC_CELLS); do $(LUDEL) schematic $$cell || exit 1; done

layout: schematic
	@for cell in $(CELLS); do $(LUDEL) layout $$cell || exit 1; done

figures:
	@for cell in $(FIGURE_CELLS); do $(LUDEL) figures $$cell || exit 1; done

# Copies the extraction, the sized schematics and the symbols over the committed ones, for a commit
install:
	@$(LUDEL) install devices
	@for cell in $(SCHEMATIC_CELLS); do $(LUDEL) install $$cell || exit 1; done

unit: build
	tclsh tests/all.tcl

# SIGNOFF OPEN (every failure on the pending list) or PASS lets the build go
# on; FAIL and ERROR stop it. The pending list is printed either way.
signoff: build
	@mkdir -p build
	@set -o pipefail; status=0; signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/signoff.out || status=$$?; \
	echo; echo "== signoff/pending"; cat signoff/pending; echo; \
	last=$$(tail -n 1 build/signoff.out); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || { echo "signoff exited $$status"; exit 1; } ;; \
	  *) echo "sign-off did not pass: $$last"; exit 1 ;; \
	esac

test: unit signoff

clean:
	rm -rf build
