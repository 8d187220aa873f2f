# RECORDED SWEEPS
# Longer than CI allows; the results are committed under doc/results.
.PHONY: records calib-cdet calib-repulse bias-dc iref-first

records: calib-cdet calib-repulse bias-dc iref-first

calib-cdet: all
	scripts/record.sh bench/records.toml calib_cdet doc/results/calib_cdet.md \
	  "Offset after calibration against the detector capacitance" --samples 0 --at cdetector=0,100f,200f,300f,450f,600f -j 2

calib-repulse: all
	scripts/record.sh bench/records.toml recal doc/results/recal.md \
	  "A second rst_n pulse in operation" --samples 0

bias-dc: all
	scripts/record.sh bench/records.toml bias_dc doc/results/bias_dc.md \
	  "Reference bias, trim DAC and calibration switches" --samples 0 -j 1

# rst_n rises 51.5 us after iref arrives (the port rule asks for 50 us), and in
# the second record 50 us before it.
iref-first: all
	scripts/record.sh bench/records.toml iref_first doc/results/iref_first.md \
	  "iref present 50 us before rst_n rises" --samples 0 --at rstperiod=21
	scripts/record.sh bench/records.toml iref_late doc/results/iref_late.md \
	  "rst_n released 50 us before iref arrives (the port rule broken)" --samples 0 --at rstperiod=8 --at irefon=70u
