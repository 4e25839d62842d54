# CROSSINGS
# Kept out of make test and CI. A full run takes about 80 CPU minutes, 17 minutes at five jobs.
CROSSINGS_JOBS ?= 2

.PHONY: crossings

crossings: netlists logic
	python3 scripts/crossings.py -j $(CROSSINGS_JOBS) --command "make crossings"
