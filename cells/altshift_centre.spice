.subckt altshift_centre top hiz vss

* gate on top, channel on hiz_large
* hiz_large falls only at the join of a conversion, never during the trim search, so the charge
* that this varactor pulls from top lowers it by about half a trim step in conversion alone
xcap hiz top hiz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
