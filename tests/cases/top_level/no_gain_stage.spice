* Small top level without a gain stage

.subckt top vdd vss vref code0
+ code1

* core and loop
xcore vdd vss vg va vb vref core
xtrim vss vg vdd vref code0 code1 ladder

* vg route load
xwvg vg vss cparasitic C=20f

.ends top
