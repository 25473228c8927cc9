* Filter surroundings

* trim code bits
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* tones and AC drive, off unless a bench sets them
.param tone1_vpp=0 tone1_hz=1e6 tone2_vpp=0 tone2_hz=1e6 input_ac=0 supply_ac=0

xdut inp inn outp outn vcm trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ sel5 sel4 sel3 sel2 sel1 sel0 pd atb_p atb_n vdda vddl 0 ladder_filter

* driving stage centred on vcm, 200 Ohm per side
ecentre centre 0 vcm 0 1
vsignal1p sp1 centre dc 0 ac {input_ac/2} sin(0 {tone1_vpp/4} {tone1_hz})
vsignal2p sp2 sp1 dc 0 sin(0 {tone2_vpp/4} {tone2_hz})
vsignal1n sn1 centre dc 0 ac {input_ac/2} 180 sin(0 {-tone1_vpp/4} {tone1_hz})
vsignal2n sn2 sn1 dc 0 sin(0 {-tone2_vpp/4} {tone2_hz})
rsourcep sp2 inp 200
rsourcen sn2 inn 200

* next stage and probe loads
* cload is 1 pF unless the run sets it (see ladder::compose).
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cbusp atb_p 0 2p
cbusn atb_n 0 2p

* leakage of the probe pads
* The open bus has no DC path but the off gates' leakage, and Newton cannot find its level.
rleakp atb_p 0 1G
rleakn atb_n 0 1G

* trim pins through 1 kOhm, following vddl
etrim4 trim_drive4 0 vddl 0 {bit4}
etrim3 trim_drive3 0 vddl 0 {bit3}
etrim2 trim_drive2 0 vddl 0 {bit2}
etrim1 trim_drive1 0 vddl 0 {bit1}
etrim0 trim_drive0 0 vddl 0 {bit0}
rtrim4 trim_drive4 trim_in4 1k
rtrim3 trim_drive3 trim_in3 1k
rtrim2 trim_drive2 trim_in2 1k
rtrim1 trim_drive1 trim_in1 1k
rtrim0 trim_drive0 trim_in0 1k

* register outputs through 1 kOhm
rsel5 sel_drive5 sel5 1k
rsel4 sel_drive4 sel4 1k
rsel3 sel_drive3 sel3 1k
rsel2 sel_drive2 sel2 1k
rsel1 sel_drive1 sel1 1k
rsel0 sel_drive0 sel0 1k

* power-down pin through 1 kOhm, low unless a bench drives it
vpd pd_drive 0 0
rpd pd_drive pd 1k
