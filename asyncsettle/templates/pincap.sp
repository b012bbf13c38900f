* @title@
@header@
.option reltol=@reltol@ abstol=1e-15 vntol=1e-9 method=gear
@netlist@

* Ramp timing
.param tstart=@tstart@ tramp=@ramp@ tflat=@flat@

* Supplies and held inputs
@supplies@

* The measured pin rises, then falls
vpin @pin_node@ 0 pwl(0 {@first@} {tstart} {@first@} {tstart + tramp} {@second@} {tstart + tflat} {@second@} {tstart + tflat + tramp} {@first@})

xdut @ports@ @cell@
@loads@

.control
set noaskquit
tran @step@ @stop@ 0 @step@
meas tran charge_first integ i(vpin) from=@first_from@ to=@first_to@
meas tran charge_second integ i(vpin) from=@first_to@ to=@stop@
echo "@@record capacitance"
print charge_first charge_second
echo "@@end"
quit
.endc
.end
