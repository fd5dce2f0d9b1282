# one neutralisation device of the comparator (nfet 2/0.15 um, one finger) with its drain and
# source joined in metal1, as xneu_n and xneu_p are drawn, and a p-tap for its body
source [file join [file dirname [info script]] ../../../layout/draw.tcl]

file mkdir build/cases/shorted_device
cd build/cases/shorted_device
file delete {*}[glob -nocomplain *.mag] shorted_device.gds
load shorted_device
snap internal

set cell [generate sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
place $cell xneu 0 0.155

# drain and source strips at +/-0.22 um, joined south of the gate
rect m1 -0.335 -1.3 0.335 -1.07
rect m1 -0.335 -1.3 -0.105 0
rect m1 0.105 -1.3 0.335 0

# gate contact, repeated in this cell for its label
rect m1 -0.3 1.16 0.3 1.39

# body tap
rect psubdiff -1.0 -2.35 1.0 -1.85
rect psubdiffcont -0.8 -2.185 0.8 -2.015
rect li -1.0 -2.35 1.0 -1.85
rect mcon -0.8 -2.185 0.8 -2.015
rect m1 -1.0 -2.3 1.0 -1.9

tag a metal1 0 -1.185 1
tag g metal1 0 1.275 2
tag vss metal1 0 -2.1 3

select top cell
drc check
drc catchup
puts "magic drc errors [llength [concat {*}[dict values [drc listall why]]]]"
puts [drc listall why]
writeall force
gds write shorted_device.gds

# magic's own extraction of the cell as drawn, every capacitor kept
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o shorted_device.magic.spice
quit -noprompt
