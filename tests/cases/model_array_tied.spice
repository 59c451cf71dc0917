* five units, the lowest two lift cells, the second with its lift port tied low
.subckt power_array therm_0 therm_1 therm_2 therm_3 allow lift vgon vout vin vss
xunit_0 therm_0 allow lift vgon vout vin vss power_unit_lift
xunit_1 therm_1 allow vss vgon vout vin vss power_unit_lift
xunit_2 therm_2 allow vgon vout vin vss power_unit
xunit_3 therm_3 allow vgon vout vin vss power_unit
xunit_4 vss allow vgon vout vin vss power_unit
.ends power_array
