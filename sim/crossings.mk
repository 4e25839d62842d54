# CROSSINGS
# Kept out of make test and CI. A full run takes about half an hour on two cores.
CROSSINGS_JOBS ?= 2

.PHONY: crossings

crossings: netlists logic
	python3 scripts/crossings.py -j $(CROSSINGS_JOBS) --command "make crossings"
