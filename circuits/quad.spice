* NMOS switching quad

.subckt quad cs_p cs_n lo_p lo_n out_p out_n vss

* switches, 2 fingers of 10 um: fast commutation at 0.35 mA with 0.1 V left to the tap
* each pair shares its middle source stripe
xsw_pp out_p lo_p cs_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=4.35 pd=0.58 ps=10.87
xsw_pn out_n lo_n cs_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=4.35 pd=0.58 ps=10.87
xsw_np out_n lo_p cs_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=4.35 pd=0.58 ps=10.87
xsw_nn out_p lo_n cs_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=4.35 pd=0.58 ps=10.87

.ends quad
