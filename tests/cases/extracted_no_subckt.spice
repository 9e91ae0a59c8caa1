* a netlist that lost its subcircuit line
X1 va va vss vss npn13g2 nx=1
