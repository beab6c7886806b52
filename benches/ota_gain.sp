REAQ OTA, DC differential gain inside the integrator
.include $ROOT/design/reaq_integrator.spice

* SUPPLY, REFERENCE AND CONTROLS
* ibias and vocm come from the reference, as in the modulator
Vdd vdd 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 50
Xref vdd 0 vref vocm ibias ibvco ibdac reaq_vref
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 50

* REFERENCE LOADS
* the DAC with its units idle into 0.65 V and the VCO bias diode
Xdac vdd 0 ibdac 0 0 0 vdd vdd vdd dout dout reaq_dac
Vdout dout 0 0.65
XMVB ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUTS
Vinp vinp_src 0 dc 0.9 ac 0.5
Vinn vinn_src 0 dc 0.9 ac 0.5 180
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

Xdut vdd 0 vinp vinn vgp vgn voutp voutn vocm ibias rst_n reaq_integrator

* DAC LOAD ON THE VIRTUAL GROUNDS
Vbc vbc_src 0 1.1
Rbc vbc_src vbc 50
XMDP vgp vbc dp 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN vgn vbc dn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Idp dp 0 10u
Idn dn 0 10u
Cdp vgp 0 20f
Cdn vgn 0 20f

* VCO CONTROL PAIR LOAD ON THE OUTPUTS
XMVP 0 voutp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN 0 voutn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cvp voutp 0 2f
Cvn voutn 0 2f

.control
set num_threads=1
save vgp vgn voutp voutn
ac dec 10 0.1 10

* the feedback through C_f is 23 Gohm at 1 Hz, so vout/vg there is the open-loop gain
let gain = db((v(voutp) - v(voutn)) / (v(vgp) - v(vgn)))
meas ac gain_1hz find gain at=1
echo "gain_db = $&gain_1hz"
.endc
.end
