dogwood-drain ratio: the core's compensation, C_O against C_F and the M2 array's current against M1's at 1 nA
* IN and SHIN are held at one level, as the shaper's virtual ground holds SHIN
* at VINREP; FOLD sits at its working level; the reset switch is open.

.param vin=0.53 itot=25n

* SOURCES
VIN IN 0 {vin} AC 0
VSHIN SHIN 0 {vin} AC 0
VFOLD FOLD 0 0.45
VVGG VGG 0 0
VCFRST CFRST 0 0
ICSA 0 CSAOUT {itot} AC 1

XDUT IN CSAOUT FOLD VGG SHIN CFRST 0 0 fe_core

.control
set num_threads=1

* CURRENTS: 25 nA into CSAOUT splits 1 : 24 between M1 and the M2 units
op
let i_m1 = i(VIN)
let i_m2 = i(VSHIN)
let i_ratio = i_m2 / i_m1
print i_ratio
let i_dev_pct = 100 * (i_ratio / 24 - 1)
print i_dev_pct
if i_m1 < 0.5n
  echo "M1 carries less than half of 1 nA"
  quit 1
end

* CAPACITANCES: CSAOUT driven, IN and SHIN at AC ground; the M2 array's
* drain junctions count with C_O, as they do in the circuit
ac lin 1 100k 100k
let c_in = imag(i(VIN)) / (2 * pi * 100k)
let c_shin = imag(i(VSHIN)) / (2 * pi * 100k)
let c_ratio = real(c_shin / c_in)
print c_ratio
let c_dev_pct = 100 * (c_ratio / 24 - 1)
print c_dev_pct
let i_err = abs(op1.i_dev_pct)
let c_err = abs(c_dev_pct)
if i_err > c_err
  let ratio_err_pct = i_err
else
  let ratio_err_pct = c_err
end
print ratio_err_pct
.endc
.end
