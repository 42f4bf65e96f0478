* sine_gen: stepped sine current source, unit array and unfold
.include sine_array.spice
.include sine_unfold.spice

.subckt sine_gen vdd vss en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn itap el vmid
xarray vss iin idiode b0 b1 b2 b3 b4 b5 b6 b7 itap istbp istbn sine_array
xunfold vdd vss en mir_on iin idiode b0 b1 b2 b3 b4 b5 b6 b7 istbp istbn
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 sign el_rst vbp vbn el vmid sine_unfold
.ends sine_gen
