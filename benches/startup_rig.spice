* startup_rig: supplies and pins around the oscillator for the start-up decks
* Each deck defines the sources vdd_drive, en_drive and vref_src, and loads clk.

* supplies through 10 ohm, decoupled on chip
* vddl is up from the start. The drives are plain PWL sources: with KLU,
* B sources that read a node made the runs stop with 'timestep too small'.
rvdd vdd_drive vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en through 10 kohm
ren en_drive en 10k

* code 16, reference through 100 kohm
rt4 vddl trim4 10k
rref vref_src vref 100k

xosc vdd vddl 0 en 0 0 0 0 trim4 vref clk ready shuteye_osc
xwclk clk 0 cparasitic c=20f

* ready load, one inverter input as its capacitance and a wire
xwready ready 0 cparasitic c=13f

.save v(clk) v(vddl)
