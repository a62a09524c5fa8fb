* made-up netlist with no subcircuit
X0 A G VDD VDD sg13_lv_pmos w=4u l=0.5u
