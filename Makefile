# onelna: benches, tests and sign-off

CONFIG  := signoff/onelna.toml
BENCHES := sp noise stab coil large power loop startup
PYTHON  ?= python3

.PHONY: all build pytest signoff test clean

# every bench at tt
all: build
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

build:
	$(PYTHON) -m compileall -q onelna
	sh tests/cases/make_cases.sh

pytest: build
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
