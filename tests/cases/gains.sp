* Batched tap gains for the trim's log reader
* Generates tests/cases/gains.log: run "ngspice -b gains.sp > gains.log 2>&1" in this folder.
* A low pass of 50 ohm and one capacitance a point on each side stands in for the filter.
* The lines after each pair of alter lines are those that the trim writes for that point.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp outp 50
rsn sn outn 50
cp outp 0 1p
cn outn 0 1p
.control
alter cp 1p
alter cn 1p
ac lin 10 2200000000.0 4000000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[1])
let re1 = real(h[1])
let im1 = imag(h[1])
let at2 = real(frequency[9])
let re2 = real(h[9])
let im2 = imag(h[9])
echo point r0s0c0_0_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1 $&at2 $&re2 $&im2
destroy all
alter cp 1.5p
alter cn 1.5p
ac lin 10 2200000000.0 4000000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[1])
let re1 = real(h[1])
let im1 = imag(h[1])
let at2 = real(frequency[9])
let re2 = real(h[9])
let im2 = imag(h[9])
echo point r0s0c8_0_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1 $&at2 $&re2 $&im2
destroy all
alter cp 2p
alter cn 2p
ac lin 10 2200000000.0 4000000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[1])
let re1 = real(h[1])
let im1 = imag(h[1])
let at2 = real(frequency[9])
let re2 = real(h[9])
let im2 = imag(h[9])
echo point r0s1c0_63_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1 $&at2 $&re2 $&im2
destroy all
alter cp 0.5p
alter cn 0.5p
ac lin 3 4000000000.0 5900000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[2])
let re1 = real(h[2])
let im1 = imag(h[2])
echo point r1s0c0_0_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1
destroy all
alter cp 0.8p
alter cn 0.8p
ac lin 3 4000000000.0 5900000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[2])
let re1 = real(h[2])
let im1 = imag(h[2])
echo point r1s0c0_0_48 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1
destroy all
alter cp 1.2p
alter cn 1.2p
ac lin 3 4000000000.0 5900000000.0
let h = v(outp) - v(outn)
let at0 = real(frequency[0])
let re0 = real(h[0])
let im0 = imag(h[0])
let at1 = real(frequency[2])
let re1 = real(h[2])
let im1 = imag(h[2])
echo point r1s1c0_63_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1
destroy all
.endc
.end
