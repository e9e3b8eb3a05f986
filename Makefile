# tsuga-quad

CONFIG := signoff/tsuga_quad.toml
BENCHES := power linearity bandwidth thd demod function core trim_dac
RUNS := doc/runs

.PHONY: all test typical signoff mismatch clean

all: test typical

# Measurement code tests
test:
	python3 -m pytest -v -p no:cacheprovider tests

# Whole circuit at the typical corner, one bench after another
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	signoff sim $(CONFIG) trim --corner tt --samples 20

# Every row at every corner, as CI runs it
signoff:
	signoff run $(CONFIG)

# Linearity grid over 20 mismatch samples at each corner, recorded
mismatch:
	mkdir -p $(RUNS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) linearity --corner $$corner --samples 20; \
	done 2>&1 | tee $(RUNS)/mismatch_linearity.txt

clean:
	rm -rf build
