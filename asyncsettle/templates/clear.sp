* @title@
@header@
.option reltol=@reltol@ abstol=1e-15 vntol=1e-9 method=gear
@netlist@

* Edge times, ramps and load
.param tstore=@store@ tside=@side@ tedge=@tedge@ cl=@load@
.param cramp=@clock_ramp@ dramp=@data_ramp@ rramp=@clear_ramp@
.param cside=0 dside=0 width=1 ahead=0 after=0

* Clear pulse as two ramps whose 50 % points lie width apart, so that a pulse shorter than its
* ramps becomes a triangle instead of a pwl with times out of order
.param rdepth={min(rramp, (width + rramp) / 2 - 0.1p)}
.param rbottom={@asserted@ + (@released@ - @asserted@) * (1 - rdepth / rramp)}
.param trelease={tedge - ahead + after}

* Supplies and held inputs
@supplies@

* Clock, data and clear
vclk @clock_node@ 0 pwl(@clock_pwl@)
vdata @data_node@ 0 pwl(@data_pwl@)
vclear @clear_node@ 0 pwl(@clear_pwl@)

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
