* TAC channel bench fixture
.include ../spice/tac_channel.spice

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u

Xdut vdd 0 ibias clk trig rng rst_n code0 code1 code2 code3 code4 code5 code6 code7 valid tac_channel

* pin loads
Cl0 code0 0 10f
Cl1 code1 0 10f
Cl2 code2 0 10f
Cl3 code3 0 10f
Cl4 code4 0 10f
Cl5 code5 0 10f
Cl6 code6 0 10f
Cl7 code7 0 10f
Clv valid 0 10f
