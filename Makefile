# ----------------------------------------------------------------------
# Makefile  Install, default job, tests and libraries
# ----------------------------------------------------------------------

PYTHON       ?= python3
SAMPLE       ?= ff_n40C_1v95
# each nominal corner first: its kit report is quoted by its cmax and cmin
# libraries; sdfxtp_1 is left out at ss, whose constraint grids miss (signoff/pending)
CORNERS      ?= tt_025C_1v80 tt_025C_1v80_cmax tt_025C_1v80_cmin \
                ff_n40C_1v95 ff_n40C_1v95_cmax ff_n40C_1v95_cmin
SS_CORNERS   ?= ss_100C_1v60 ss_100C_1v60_cmax ss_100C_1v60_cmin ss_150C_1v60_cmax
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
	$(RUN) grids --process ss --constraint-rounds 2
	$(RUN) grids --process ff

reports:
	$(RUN) wires --install
	$(RUN) netlists --install

libs:
	$(RUN) extract
	$(RUN) wires
	$(RUN) netlists
	$(RUN) characterise --corner $(CORNERS) --install
	$(RUN) characterise --corner $(SS_CORNERS) --leave-out sdfxtp_1 --install
	$(RUN) shifts --nominal tt_025C_1v80 --corner tt_025C_1v80_cmax tt_025C_1v80_cmin --install
	$(RUN) shifts --nominal ss_100C_1v60 --corner ss_100C_1v60_cmax ss_100C_1v60_cmin --install
	$(RUN) shifts --nominal ff_n40C_1v95 --corner ff_n40C_1v95_cmax ff_n40C_1v95_cmin --install
