# a cell extracted with signoff's default parasitics
[[cell]]
name = "strongarm"
layout = "build/strongarm/strongarm.gds"
