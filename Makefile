# ----------------------------------------------------------------------
# Makefile  Install, default job, tests and libraries
# ----------------------------------------------------------------------

PYTHON       ?= python3
SAMPLE       ?= tt_025C_1v80_cmax
CORNERS      ?= tt_025C_1v80 tt_025C_1v80_cmax tt_025C_1v80_cmin
TEST_WORKERS ?= $(shell nproc)
RUN           = rawcorner $(if $(JOBS),--jobs $(JOBS))

.PHONY: all install job test grids libs reports

all: install job

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

job:
	$(RUN) extract
	$(RUN) wires
	$(RUN) netlists
	$(RUN) characterise --corner $(SAMPLE)

test: install
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS)

grids:
	$(RUN) grids --process tt

reports:
	$(RUN) wires --install
	$(RUN) netlists --install

libs:
	$(RUN) extract
	$(RUN) wires
	$(RUN) netlists
	$(RUN) characterise --corner $(CORNERS) --install
	$(RUN) shifts --install
