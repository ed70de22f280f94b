# One 20.98 um cap_mim_m3_1 unit from the kit's generator, drawn alone and labelled top (c0) and bottom (c1).
set w 20.98
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $w]]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]

load mim_unit -force
cellname create mim_unit_device
pushstack mim_unit_device
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
property library sky130
property gencell sky130_fd_pr__cap_mim_m3_1
property parameters $parameters
popstack

load mim_unit
box 0 0 0 0
getcell mim_unit_device child 0 0 parent 0 0

# PORTS
# The top plate's metal4 is centred 0.73 um left of the device, the bottom plate's metal4 strip lies
# from w/2 + 0.43 to w/2 + 0.91 on the right.
box -0.83um -0.1um -0.63um 0.1um
label top c metal4
port make
set x [expr {$w / 2.0 + 0.67}]
box [format %.3fum [expr {$x - 0.1}]] -0.1um [format %.3fum [expr {$x + 0.1}]] 0.1um
label bottom c metal4
port make

select top cell
gds write mim_unit
quit -noprompt
