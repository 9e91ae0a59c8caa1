* Small top level with a gain stage

.subckt top vdd vss vref code0
+ code1

* core and loop
xcore vdd vss vg va vb vref core
xgain vdd vss va vb vg gain_stage
xtrim vss vg vdd vref code0 code1 ladder

* vg route load
xwvg vg vss cparasitic C=20f

.ends top
