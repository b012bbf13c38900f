* @title@
@header@
.option reltol=@reltol@ abstol=1e-15 vntol=1e-9 method=gear
@netlist@

* Edge times, offsets and load
.param tedge=@tedge@ cramp=@clock_ramp@ dramp=@data_ramp@ cl=@load@
.param sc=0 sk=0 fq=0 dt=0 hold=1
.param v0=0 v1=0
.param toffset={sc + sk*fq + dt}
.param tdata={tedge - toffset}
.param treturn={max(tedge + hold, tdata + dramp + 1p)}

* Supplies and held inputs
@supplies@

* Clock: a setting cycle, then the decision edge held to the end
vclk @clock_node@ 0 pwl(@clock_pwl@)

* Data: first edge at tdata, back to v0 at tedge + hold
vdata @data_node@ 0 pwl(0 {v0} {tdata - dramp/2} {v0} {tdata + dramp/2} {v1} {treturn - dramp/2} {v1} {treturn + dramp/2} {v0})

xdut @ports@ @cell@
@loads@

* Crossing marks, so that a last-crossing measure always finds one
@marks@

.control
set noaskquit
@control@
quit
.endc
.end
