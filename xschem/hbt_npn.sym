v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=vertical_npn
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
template="name=Q1
model=npn13G2
spiceprefix=X
Nx=1
selft=0
"
}
V {}
S {}
E {}
L 4 0 -30 0 30 {}
L 4 -20 0 0 0 {}
L 4 0 10 20 30 {}
L 4 0 -10 20 -30 {}
B 5 17.5 -32.5 22.5 -27.5 {name=C dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=in}
B 5 17.5 27.5 22.5 32.5 {name=E dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=S dir=in}
P 4 4 20 30 13.75 13.75 3.75 23.75 20 30 {fill=true}
T {@name} 22.5 -27.5 0 0 0.2 0.2 {}
T {Nx=@Nx selft=@selft} 22.5 11.25 0 0 0.15 0.15 {layer=13}
