CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise sparam tran bleeder op devices
TYPICAL := build/typical

.PHONY: all check test signoff clean

all:
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out $(TYPICAL) > $(TYPICAL).log
	python3 -m measure table $(TYPICAL)/spec/values.csv

test:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
