* current-mode MAC pixel
.subckt pixel VDD VSS PD S COL SEL PRST_N VRST

* reset switch
xreset PD PRST_N VRST VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u/0.13u: PD settles to VRST well inside one 100 ns cycle

* multiplier
xmultiply D PD S S sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u/0.5u: W/L of 16 keeps it at most in moderate inversion up to 2.7 uA, so Vsg moves little with the weight
* own n-well on S: no body effect, so the drop reaches the weight one to one

* select
xselect COL SEL D VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/0.13u: under 10 mV drop at 1.5 uA with SEL at 1.08 V

.ends pixel
