* a netlist whose only line is this comment
