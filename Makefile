# ISHEL build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build stimuli test signoff demo clean layout

all: build test

build: stimuli layout

stimuli:
	$(PYTHON) -m ishel.stimulus build/stim

test:
	$(PYTHON) -m pytest tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff: running $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff: pending rows"
	@cat signoff/pending

demo: build
	signoff sim signoff/ishel.toml function --corner tt
	@grep "^post" build/signoff/ishel.sim.function/spec/function/tt/post.log

layout:
	$(PYTHON_EXE) layout/core.py build/layout

clean:
	rm -rf build
