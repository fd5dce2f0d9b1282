* one neutralisation device, drain and source on net a
.subckt shorted_device a g vss
xneu a g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
