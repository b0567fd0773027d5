# a cell extracted with a parasitics setting that the datasheet has no words for
[[cell]]
name = "strongarm"
layout = "build/strongarm/strongarm.gds"
parasitics = "rlc"
