# ----------------------------------------------------------------------
# Makefile  Install, default job, tests and libraries
# ----------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt_025C_1v80
RUN     = rawcorner $(if $(JOBS),--jobs $(JOBS))

.PHONY: all install job test grids libs reports signoff

all: install job

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

job:
	$(RUN) extract
	$(RUN) wires
	$(RUN) netlists --corner $(CORNER)
	$(RUN) characterise --corner $(CORNER)

test: install
	$(PYTHON) -m pytest -q

grids:
	$(RUN) grids --process tt

reports:
	$(RUN) wires --install

libs:
	$(RUN) extract
	$(RUN) netlists --corner tt_025C_1v80
	$(RUN) characterise --corner tt_025C_1v80 --install

signoff:
	signoff run signoff/rawcorner.toml
