* 6-bit offset-trim current DAC with pixel replica reference
.subckt trimdac VDD VSS VRST COL HALF B0 B1 B2 B3 B4 B5

* pixel replica: sets the unit current
xrdeg VDD SREP VSS rppd w=0.5u l=80u b=0
* 41.7 kOhm = 1/(24 uS): four 6 uS weights, so the range follows the worst dark current
xreplica NREF VRST SREP SREP sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 32u/0.5u: four pixel multipliers at the same current density

* cascode bias branch
xcdeg VDD SCAS VSS rppd w=0.5u l=160u b=0
xcreplica NCAS VRST SCAS SCAS sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* half the replica current into the cascode bias diode
xcasbias NCAS NCAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/4u: about 100 times the cascode current density, so VCAS sits about 4 nUt (0.12 to 0.18 V) above a cascode's Vgs and the sinks keep saturation with COL at 0.35 V

* reference: 48 units, cascoded like the bits
xrefcas NREF NCAS NMREF VSS sg13_lv_nmos w=48u l=1u ng=48 as=9.42p ad=9.12p ps=68.8u pd=66.2u
xref NMREF NREF VSS VSS sg13_lv_nmos w=48u l=40u ng=48 as=9.42p ad=9.12p ps=68.8u pd=66.2u
* 48 units of 1u/40u: full range is 63.5/48 of the replica current, 30% above the dark current of 24 uS

* bit sinks: unit 1u/40u, bit k is 2^k units
xsink0 NM0 NREF VSS VSS sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1 NM1 NREF VSS VSS sg13_lv_nmos w=2u l=40u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsink2 NM2 NREF VSS VSS sg13_lv_nmos w=4u l=40u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xsink3 NM3 NREF VSS VSS sg13_lv_nmos w=8u l=40u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u
xsink4 NM4 NREF VSS VSS sg13_lv_nmos w=16u l=40u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u
xsink5 NM5 NREF VSS VSS sg13_lv_nmos w=32u l=40u ng=32 as=6.38p ad=6.08p ps=46.8u pd=44.2u
xsinkh NMH NREF VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half LSB: half a unit's width

* cascodes
xcas0 NC0 NCAS NM0 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas1 NC1 NCAS NM1 VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xcas2 NC2 NCAS NM2 VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xcas3 NC3 NCAS NM3 VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u
xcas4 NC4 NCAS NM4 VSS sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u
xcas5 NC5 NCAS NM5 VSS sg13_lv_nmos w=32u l=1u ng=32 as=6.38p ad=6.08p ps=46.8u pd=44.2u
xcash NCH NCAS NMH VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same density as the reference cascode, so every sink sees the same drain voltage

* bit drivers
xinv0p B0N B0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv0n B0N B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv1p B1N B1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1n B1N B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv2p B2N B2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv2n B2N B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv3p B3N B3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv3n B3N B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv4p B4N B4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv4n B4N B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv5p B5N B5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv5n B5N B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvhp HALFN HALF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvhn HALFN HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum inverters: they only drive the steering gates

* steering: on to COL, off to VDD
xon0 COL B0 NC0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff0 VDD B0N NC0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon1 COL B1 NC1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff1 VDD B1N NC1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 COL B2 NC2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 VDD B2N NC2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon3 COL B3 NC3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 VDD B3N NC3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon4 COL B4 NC4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff4 VDD B4N NC4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon5 COL B5 NC5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff5 VDD B5N NC5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xonh COL HALF NCH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffh VDD HALFN NCH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u/0.13u: a few mV at 1 uA; the MSB pair is doubled

.ends trimdac
