* supplies and one RF fixture
.include rf_fixture.spice
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XFIX src brd rfin outp outn rf_fixture
