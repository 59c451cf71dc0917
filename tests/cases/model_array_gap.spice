* five units, the first and third on lift
.subckt power_array therm_0 therm_1 therm_2 therm_3 allow lift vgon vout vin vss
xunit_0 therm_0 allow lift vgon vout vin vss power_unit_lift
xunit_1 therm_1 allow vgon vout vin vss power_unit
xunit_2 therm_2 allow lift vgon vout vin vss power_unit_lift
xunit_3 therm_3 allow vgon vout vin vss power_unit
xunit_4 vss allow vgon vout vin vss power_unit
.ends power_array
