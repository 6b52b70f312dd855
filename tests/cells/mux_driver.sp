ocs_mux2t_1 S-to-X delay against the driver of A1

* The runner puts the cell's netlist beside this deck as cell.spice.
.lib cornerMOSlv.lib mos_tt
.include cell.spice
.temp 25
.param supply=1.2

* supply and select
Vdd vdd 0 {supply}
Vselect s 0 pwl(0 0 50p 0 150p {supply})

* A1 from an ideal source
Va1 a1_ideal 0 {supply}
Xideal 0 a1_ideal s x_ideal vdd 0 ocs_mux2t_1
Cideal x_ideal 0 5f

* A1 through 4 kohm
Rdriver a1_ideal a1_resistor 4k
Xresistor 0 a1_resistor s x_resistor vdd 0 ocs_mux2t_1
Cresistor x_resistor 0 5f

* A1 from an inverter of sg13g2_inv_1 size
Vinverter a1_bar 0 0
XMN0 a1_inverter a1_bar 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 a1_inverter a1_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xinverter 0 a1_inverter s x_inverter vdd 0 ocs_mux2t_1
Cinverter x_inverter 0 5f

* delays from S to X at half supply
.tran 1p 400p
.meas tran delay_ideal trig v(s) val='supply/2' rise=1 targ v(x_ideal) val='supply/2' cross=1
.meas tran delay_resistor trig v(s) val='supply/2' rise=1 targ v(x_resistor) val='supply/2' cross=1
.meas tran delay_inverter trig v(s) val='supply/2' rise=1 targ v(x_inverter) val='supply/2' cross=1

* Quit after the run, because batch mode would run the .tran a second time.
.control
set num_threads=1
run
quit
.endc

.end
