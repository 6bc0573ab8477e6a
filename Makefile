# ------------------------------------------------------------------------------
#  Makefile  Kaimir build, tests and sign-off
# ------------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff pending clean

all:
	@echo "Kaimir: the channel netlist and its frame bench are not built yet (signoff/pending)."

# Tests and sign-off
test: signoff

signoff: pending
	@status=0; for config in $(RUNS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
