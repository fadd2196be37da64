* inverters of "From switch to device": the 1/0.15 um inverter at 1.8 V and three wider variants

* the runner puts the kit's models and the corner after the title line
* W and L are in um, since the models set scale=1u

* input and supplies, one supply per inverter so that each current reads alone
VIN in 0 0
VDD1 vdd1 0 1.8
VDD2 vdd2 0 1.8
VDD3 vdd3 0 1.8
VDD4 vdd4 0 1.8

* the lesson's inverter, both devices 1 um
XMP1 out1 in vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMN1 out1 in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* pmos 2 um
XMP2 out2 in vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMN2 out2 in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* pmos 3 um
XMP3 out3 in vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=3 L=0.15
XMN3 out3 in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* both 2 um
XMP4 out4 in vdd4 vdd4 sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMN4 out4 in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15

.control
dc VIN 0 1.8 0.001

* supply currents, positive when drawn
let idd1 = -i(VDD1)
let idd2 = -i(VDD2)
let idd3 = -i(VDD3)
let idd4 = -i(VDD4)
let slope = deriv(v(out1))

* transfer curve of the lesson's inverter
meas dc vm WHEN v(out1)=v(in)
meas dc vil WHEN slope=-1 CROSS=1
meas dc vih WHEN slope=-1 CROSS=2
meas dc gain MIN slope
meas dc irest FIND idd1 AT=0
meas dc ifloat FIND idd1 AT=0.9

* width table, whose first row is the same inverter again
meas dc vm1 WHEN v(out1)=v(in)
meas dc vm2 WHEN v(out2)=v(in)
meas dc vm3 WHEN v(out3)=v(in)
meas dc vm4 WHEN v(out4)=v(in)
meas dc ipeak1 MAX idd1
meas dc ipeak2 MAX idd2
meas dc ipeak3 MAX idd3
meas dc ipeak4 MAX idd4
.endc
.end
