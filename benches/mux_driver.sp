ocs_mux2t_1 S-to-X delay against the driver of A1

* supply and select
Vdd vdd 0 {vdd}
Vselect s 0 pwl(0 0 50p 0 150p {vdd})

* A1 from an ideal source
Va1 a1_ideal 0 {vdd}
Xideal 0 a1_ideal s x_ideal vdd 0 ocs_mux2t_1
Cideal x_ideal 0 5f

* A1 through 4 kohm
Rdriver a1_ideal a1_resistor 4k
Xresistor 0 a1_resistor s x_resistor vdd 0 ocs_mux2t_1
Cresistor x_resistor 0 5f

* delays from S to X at half supply, and their difference in ps
.tran 1p 400p
.meas tran delay_ideal trig v(s) val={vdd/2} rise=1 targ v(x_ideal) val={vdd/2} rise=1
.meas tran delay_resistor trig v(s) val={vdd/2} rise=1 targ v(x_resistor) val={vdd/2} rise=1
.meas tran driver_shift_ps param='abs(delay_resistor - delay_ideal) * 1e12'

.end
