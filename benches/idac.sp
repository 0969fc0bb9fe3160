* dac transfer into a copy of the ring's diode, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.include ../spice/bias.sp
.include ../spice/idac.sp

vdac vdddac 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0
vcode9 code9 0 0

xbias vdddac 0 en fast nbias bias
xdac vdddac 0 nbias ictl irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 idac
vsense vctl ictl 0

* at dc the ring loads vctl with its diode alone, the header's gate draws nothing
vring vddring 0 {vdd}
nringdiode vctl vctl vddring vddring pmos_slvt nfin=400 l=42n

vpump vddpump 0 {vdd}
npumpdiode irep irep vddpump vddpump pmos_slvt nfin=24

* An lsb is 2e-4 of the current, so the operating point is solved far below the default tolerance.
.option reltol=1e-7 abstol=1e-14 vntol=1e-9

* codes 0 to 32, both sides of every later carry into bit 5, and 1023
* Each line gives the code and the changes of ictl and irep from code 0 in nA, to keep the digits that echo drops.
.control
op
let supply = v(vdddac)
set supply = "$&supply"
let start = i(vsense)
set start_ctl = "$&start"
let start = -i(vpump)
set start_rep = "$&start"
echo "dac_start $start_ctl $start_rep"
set index = 0
repeat 94
  let value = ($index lt 33) * $index + ($index ge 33) * ($index lt 93) * (63 + 30 * floor(($index - 33) / 2) + $index - 33) + ($index ge 93) * 1023
  set value = "$&value"
  set bit = 0
  repeat 10
    let level = $supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vcode$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  op
  let ictl = (i(vsense) - $start_ctl) * 1e9
  let irep = (-i(vpump) - $start_rep) * 1e9
  echo "dac $value $&ictl $&irep"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
