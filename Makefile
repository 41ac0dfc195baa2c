# ----------------------------------------------------------------------
# Makefile  srvco build, tests and sign-off
# ----------------------------------------------------------------------
PYTHON ?= python3
CONFIG := signoff/srvco.toml

.PHONY: all test signoff pending clean

all: signoff

# tests
test:
	$(PYTHON) -m pytest -q tests

# sign-off
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
