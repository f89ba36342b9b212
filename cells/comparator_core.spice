.subckt comparator_core vin vtop vguard start inc dec ibias vbp_holdoff vdda vssa

* bias bank
xbias ibias vbp_holdoff vbp vcas vdda vssa bias

* inc when vin is above vtop, dec when vin is below vguard
xupper vin vtop start inc ibias vbp vcas vdda vssa comparator
xlower vguard vin start dec ibias vbp vcas vdda vssa comparator

.ends comparator_core
