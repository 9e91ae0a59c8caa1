* core, extracted by Magic
.subckt core vss va
X1 va va vss vss npn13g2 nx=1 selft=1
.ends core
