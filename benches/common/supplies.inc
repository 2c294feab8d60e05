* LOGAB bench fixture: rails, logic rail, reference and the electrode model.
* {vdd} and {vlogic} come from the corner. The logic rail floats on vss.
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
* 5 uA bench reference, sunk from vdd into the channel's iref pin through 10 kOhm
* (the pad's series resistor); fed straight into the pin the transient stopped with
* 'timestep too small' at phase edges (doc/design-notes.md)
iref vdd irefp 5u
rrefp irefp iref 10k
* electrode: 10 kOhm tissue in series with 0.1 uF double layer; vsense reads the
* current into the electrode (cathodic phases are negative)
vsense elec ea 0
rtis ea ecap 10k
cdl  ecap 0 0.1u
* each deck gives the electrode's start with .ic (0 V: design review R6)
.option method=gear reltol=1e-3
