"""Start-up schematic writer: types out startup.sch with its wires, sizes and notes."""
import pathlib

H = '''v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}'''
L = [H]
def T(text, x, y, s=0.2): L.append(f'T {{{text}}} {x} {y} 0 0 {s} {s} {{}}')
def N(x1, y1, x2, y2, lab, bus=False): L.append(f'N {x1} {y1} {x2} {y2} {{lab={lab}{" bus=true" if bus else ""}}}')
def C(sym, x, y, attrs, rot=0, flip=0): L.append(f'C {{{sym}}} {x} {y} {rot} {flip} {{{attrs}}}')
def rail(y, xs, lab):
    for a, b in zip(xs, xs[1:]): N(a, y, b, y, lab)
def pmos(name, x, y, w, l):
    a = w * 0.34; p = 2 * w + 0.68
    C('hv_pmos.sym', x, y, f'name={name} model=sg13_hv_pmos spiceprefix=X w={w:g}u l={l:g}u ng=1 as={a:.3g}p ad={a:.3g}p ps={p:.3g}u pd={p:.3g}u')
def nmos(name, x, y, w, l):
    a = w * 0.34; p = 2 * w + 0.68
    C('hv_nmos.sym', x, y, f'name={name} model=sg13_hv_nmos spiceprefix=X w={w:g}u l={l:g}u ng=1 as={a:.3g}p ad={a:.3g}p ps={p:.3g}u pd={p:.3g}u')

T('startup: kick on vg and x until Q1 carries its share', 0, -680, 0.5)
C('iopin.sym', 0, -560, 'name=p0 lab=vdd', 0, 1)
C('iopin.sym', 0, -60, 'name=p1 lab=vss', 0, 1)
C('iopin.sym', 960, -220, 'name=p2 lab=vg')
C('ipin.sym', 100, -200, 'name=p3 lab=va')
C('iopin.sym', 1440, -220, 'name=p4 lab=x')
rail(-560, [0, 300, 340, 420, 700, 740, 1200, 1240, 1340, 1380, 1480, 1520], 'vdd')
rail(-60, [0, 300, 340, 520, 560, 760, 800, 900, 940, 1060, 1100], 'vss')
rail(-250, [300, 420, 520, 760, 860, 1020], 's')
C('lab_wire.sym', 640, -250, 'name=l1 lab=s')

# sense: MS1 copies the branch, QS half of Q1
pmos('MS1', 280, -480, 0.15, 45)
N(300, -560, 300, -510, 'vdd'); N(300, -480, 340, -480, 'vdd'); N(340, -480, 340, -560, 'vdd')
N(220, -480, 260, -480, 'vg'); C('lab_pin.sym', 220, -480, 'name=l2 lab=vg')
N(300, -450, 300, -300, 's'); N(300, -300, 300, -250, 's'); N(300, -250, 300, -230, 's')
T('drain straight on s, which MKD holds low, so no\nnode of the sense floats while vg swings', 20, -400)
C('hbt_npn.sym', 280, -200, 'name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0')
N(300, -200, 340, -200, 'vss'); N(340, -200, 340, -60, 'vss'); N(300, -170, 300, -60, 'vss')
N(100, -200, 260, -200, 'va')
T('one unit, carries half of Q1', 100, -170)

# ramp coupling into s
C('sg13g2_pr/cap_cmim.sym', 420, -330, 'name=CS model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X')
N(420, -560, 420, -360, 'vdd'); N(420, -300, 420, -250, 's')
T('54 fF: a supply ramp kicks through s\nwhile the leaker channel fills', 360, -470)

# s held low
nmos('MKD', 500, -160, 0.3, 10)
N(520, -250, 520, -220, 's'); N(520, -220, 520, -190, 's')
N(480, -160, 480, -220, 's'); N(480, -220, 520, -220, 's')
N(520, -130, 520, -60, 'vss'); N(520, -160, 560, -160, 'vss'); N(560, -160, 560, -60, 'vss')
T('diode on s: QS sees under 1 V\ncollector to emitter, and the kick\nmirrors the current left over', 380, -120)

# always-on leaker
pmos('MLD', 680, -480, 0.3, 10)
N(700, -560, 700, -510, 'vdd'); N(700, -480, 740, -480, 'vdd'); N(740, -480, 740, -560, 'vdd')
N(700, -450, 700, -430, 'lk0'); N(700, -430, 700, -410, 'lk0')
N(660, -480, 650, -480, 'lk0'); N(650, -480, 650, -430, 'lk0'); N(650, -430, 700, -430, 'lk0')
T('long diode keeps the leaker under\n3.2 V gate to source at 3.6 V', 760, -530)
pmos('ML', 680, -340, 0.15, 200)
N(700, -410, 700, -370, 'lk0'); C('lab_wire.sym', 700, -390, 'name=l4 lab=lk0')
N(700, -310, 700, -290, 's'); C('lab_pin.sym', 700, -290, 'name=l6 lab=s', 0, 1)
N(660, -340, 640, -340, 'va'); C('lab_pin.sym', 640, -340, 'name=l7 lab=va')
N(700, -340, 740, -340, 'vdd'); C('lab_pin.sym', 740, -340, 'name=l8 lab=vdd', 0, 1)
T('always-on leaker, one 200 um device so that no\nfloating node splits its channel: 4 to 9 nA at\n2.3 V, 26 to 54 nA at 3.6 V over corners. Its gate\nis on va, which R2A empties while the supply is off,\nso the charge that Cc keeps on x cannot starve it', 760, -400)

# kick held back by x
nmos('MXS', 740, -160, 0.3, 10)
N(760, -250, 760, -190, 's')
N(720, -160, 700, -160, 'x'); C('lab_pin.sym', 700, -160, 'name=l14 lab=x')
N(760, -130, 760, -60, 'vss'); N(760, -160, 800, -160, 'vss'); N(800, -160, 800, -60, 'vss')
T('drains s once x nears its working level, so a\nslow ramp does not overcharge x. It stays off\nat the 0.45 V that Cc keeps on x through a\npower-down at -40 degC', 600, -40)

# kick on vg
nmos('MK', 880, -160, 3, 10)
N(860, -250, 860, -160, 's')
N(900, -190, 900, -220, 'vg'); N(900, -220, 960, -220, 'vg')
N(900, -130, 900, -60, 'vss'); N(900, -160, 940, -160, 'vss'); N(940, -160, 940, -60, 'vss')
T('ten times MKD: pulls vg down\nwhile the excess lasts', 860, -110)

# kick on x, through a PMOS mirror
nmos('MK2', 1040, -160, 6, 10)
N(1020, -250, 1020, -160, 's')
N(1060, -190, 1060, -230, 'kc'); C('lab_wire.sym', 1060, -210, 'name=l10 lab=kc')
nmos('MKC', 1040, -260, 1, 2)
N(1060, -260, 1100, -260, 'vss'); N(1100, -260, 1100, -160, 'vss')
N(1020, -260, 1000, -260, 'lk0'); C('lab_pin.sym', 1000, -260, 'name=l11 lab=lk0')
N(1060, -290, 1060, -300, 'k'); N(1060, -300, 1200, -300, 'k'); C('lab_wire.sym', 1120, -300, 'name=l9 lab=k')
T('cascode on lk0 keeps MK2 under 3.3 V\ngate to drain while k sits near vdd', 960, -360)
N(1060, -130, 1060, -60, 'vss'); N(1060, -160, 1100, -160, 'vss'); N(1100, -160, 1100, -60, 'vss')
pmos('MKP1', 1180, -480, 1, 10)
N(1200, -560, 1200, -510, 'vdd'); N(1200, -480, 1240, -480, 'vdd'); N(1240, -480, 1240, -560, 'vdd')
N(1200, -450, 1200, -420, 'k'); N(1200, -420, 1200, -300, 'k')
N(1160, -480, 1140, -480, 'k'); N(1140, -480, 1140, -420, 'k'); N(1140, -420, 1200, -420, 'k')
pmos('MKR', 1460, -480, 0.3, 10)
N(1480, -560, 1480, -510, 'vdd'); N(1480, -480, 1520, -480, 'vdd'); N(1520, -480, 1520, -560, 'vdd')
N(1440, -480, 1420, -480, 'vg'); C('lab_pin.sym', 1420, -480, 'name=l12 lab=vg')
N(1480, -450, 1480, -400, 'k'); C('lab_pin.sym', 1480, -400, 'name=l13 lab=k', 0, 1)
T('pulls k to vdd once vg falls, so the charge\ninto x stops as the mirrors turn on', 1380, -380)
pmos('MKP2', 1320, -480, 3, 10)
N(1340, -560, 1340, -510, 'vdd'); N(1340, -480, 1380, -480, 'vdd'); N(1380, -480, 1380, -560, 'vdd')
N(1300, -480, 1280, -480, 'k'); N(1280, -480, 1280, -300, 'k'); N(1280, -300, 1200, -300, 'k')
N(1340, -450, 1340, -220, 'x'); N(1340, -220, 1440, -220, 'x')
T('1:3 into the OTA output: Cc keeps the charge\nwhen the kick ends, so the core does not\nfall back as vg is released', 1140, -640)
L.append('')
(pathlib.Path(__file__).resolve().parent / 'startup.sch').write_text('\n'.join(L))
print('wrote startup.sch')
