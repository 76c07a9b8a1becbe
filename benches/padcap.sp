* Pad capacitance of the protection at 0.35 V
.include $ROOT/circuits/pad_network.sp
.include $ROOT/circuits/discharge_paths.sp

* rails
Vsupply vdd 0 {vdd}

* pad held at 0.35 V through 10 Ohm
Vpad drive 0 dc 0.35 ac 1
Rdrive drive pad 10

* pad network alone, SUM on the 0.5 Ohm line, GATE unloaded
Rline pad sum 0.5
Xpad pad sum gate vdd 0 vdd 0 pad_network

.control
set num_threads=1
op
let vpad_dc = v(pad)
set vpad_dc = "$&vpad_dc"
ac lin 1 1meg 1meg

* admittance seen at the pad node itself, so the drive resistor drops out
let ypad = -i(vpad) / v(pad)
let cpad = imag(ypad) / (2 * pi * frequency)
let cpad_ff = cpad * 1e15
if abs($vpad_dc - 0.35) > 0.01
  echo "padcap: pad did not settle at 0.35 V"
  quit 1
end
if cpad_ff <= 0
  echo "padcap: no capacitance found"
  quit 1
end
echo "cpad_ff = $&cpad_ff"
.endc
.end
