# Threshold against added coupling on vin and vref

Made by `make core-coupling` from layout/quell_core.tcl at commit 8f53294: bench/coupling.sp (the decision bench's threshold search) on the extracted core at ss_cold without mismatch, once as drawn (run none) and once with 0.5 fF added between the two nodes that name the run. The search resolves 0.25 nA.

| Run | Figure | Value |
|---|---|---|
| none_ss_cold | threshold_na | 0.375 |
| none_ss_cold | iref_delivered_na | 1000 |
| vin_in_ss_cold_vin_in_0.5f | threshold_na | -9.8758 |
| vin_in_ss_cold_vin_in_0.5f | iref_delivered_na | 1000 |
| vin_ref_ss_cold_vin_ref_0.5f | threshold_na | -9.6257 |
| vin_ref_ss_cold_vin_ref_0.5f | iref_delivered_na | 1000 |
| vref_in_ss_cold_vref_in_0.5f | threshold_na | 10.375 |
| vref_in_ss_cold_vref_in_0.5f | iref_delivered_na | 1000 |
| vref_ref_ss_cold_vref_ref_0.5f | threshold_na | 10.623 |
| vref_ref_ss_cold_vref_ref_0.5f | iref_delivered_na | 1000 |
| vref_start_ss_cold_vref_start_0.5f | threshold_na | 40.128 |
| vref_start_ss_cold_vref_start_0.5f | iref_delivered_na | 1000 |
| vref_vdd_ss_cold_vref_vdd_0.5f | threshold_na | 10.873 |
| vref_vdd_ss_cold_vref_vdd_0.5f | iref_delivered_na | 1000 |
| vref_vss_ss_cold_vref_vss_0.5f | threshold_na | 10.873 |
| vref_vss_ss_cold_vref_vss_0.5f | iref_delivered_na | 1000 |
