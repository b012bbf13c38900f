* @title@
@header@
.option reltol=@reltol@ abstol=1e-15 vntol=1e-9 method=gear
@netlist@

* Data levels before and after the data edge
.param v0=0 v1=0

* Supplies
@supplies@

* Clock ports: an active edge that stores v0, the back edge, then the measured active edge
@clocks@

* Data ports: v0, then v1 while the clock is inactive
@inputs@

* Mapped instances
@instances@

* Output port loads, each the data pin capacitance of a next cell
@loads@

.control
set noaskquit
@control@
quit
.endc
.end
