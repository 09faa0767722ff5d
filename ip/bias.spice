.subckt bias vdd vss vref rst ibias_det ibias_amp ibias_cmp

* BETA MULTIPLIER
* unit PMOS 1u/10u at about 39 nA, two units a branch
xm_top_a bias_n bias_p vdd vdd sg13_lv_pmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xm_top_b bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=10u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* unit NMOS 2u/10u in weak inversion, ratio 8 across the resistor
xm_bottom_a bias_n bias_n vss vss sg13_lv_nmos w=4u l=10u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm_bottom_b bias_p bias_n degenerate vss sg13_lv_nmos w=32u l=10u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
* rppd despite its 1.8 mm, because rhigh moves the current by a third either way over corners
xr_core_1 degenerate resistor_1 vss rppd w=0.5u l=223u
xr_core_2 resistor_1 resistor_2 vss rppd w=0.5u l=223u
xr_core_3 resistor_2 resistor_3 vss rppd w=0.5u l=223u
xr_core_4 resistor_3 resistor_4 vss rppd w=0.5u l=223u
xr_core_5 resistor_4 resistor_5 vss rppd w=0.5u l=223u
xr_core_6 resistor_5 resistor_6 vss rppd w=0.5u l=223u
xr_core_7 resistor_6 resistor_7 vss rppd w=0.5u l=223u
xr_core_8 resistor_7 vss vss rppd w=0.5u l=223u

* START-UP
* start rests at vss until the core runs, then the sense copy lifts it to vdd and the injector turns off
xm_inject bias_n start vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_sense start bias_p vdd vdd sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* off device gives start a DC path so that the operating point has no stopped state
xm_leak start vss vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc_start start vss cap_cmim w=10u l=10u

* CURRENT OUTPUTS
* one unit each gives 1.3 units of current, because the 0.7 V drain adds about 30 % through barrier lowering
xm_out_det ibias_det bias_n vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_out_amp ibias_amp bias_n vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_out_cmp ibias_cmp bias_n vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* REFERENCE STACK
xm_vref_source vref bias_p vdd vdd sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long diode in strong inversion near its zero-temperature point keeps vref within 15 mV over corners
xm_vref_diode vref vref vss vss sg13_lv_nmos w=0.3u l=110u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_vref vref vss cap_cmim w=36u l=36u

* RESET TIMER
* 1/20 of a unit charges the timer MIM for about 1.5 ms
xm_timer_source timer bias_p vdd vdd sg13_lv_pmos w=0.5u l=100u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc_timer timer vss cap_cmim w=47u l=47u
* wide and short so that detect powers up high and the latch cannot catch it low on a slow ramp
xm_detect_p detect timer vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_detect_n detect bias_n vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_release_p release detect vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_release_n release detect vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_rst_p rst release vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_rst_n rst release vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* latch the released state on detect, so rst falls once and cleanly
xm_latch detect release vss vss sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* estimated wire loads
cw_bias_p bias_p vss 4f
cw_bias_n bias_n vss 6f
cw_degenerate degenerate vss 3f
cw_resistor_1 resistor_1 vss 2f
cw_resistor_2 resistor_2 vss 2f
cw_resistor_3 resistor_3 vss 2f
cw_resistor_4 resistor_4 vss 2f
cw_resistor_5 resistor_5 vss 2f
cw_resistor_6 resistor_6 vss 2f
cw_resistor_7 resistor_7 vss 2f
cw_start start vss 2f
cw_timer timer vss 2f
cw_detect detect vss 2f
cw_release release vss 2f
.ends bias
