tech load $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
scalegrid 1 2
units internal
snap internal
drc euclidean on
random seed 1
ext2spice scale off
