* Input pair offset from drain current mismatch

* rails
Vsupply vdd 0 {vdd}

* 200 uA tail off the supply, wells on TAIL
Itail vdd tail 200u

* both gates at 0.35 V, both drains held at 0.3 V
Vinp inp 0 0.35
Vinn inn 0 0.35
Vdp dp 0 0.3
Vdn dn 0 0.3

Xdut inp inn tail dp dn tail ota_input_pair

.control
set num_threads=1
op
let idp0 = i(vdp)
let idn0 = i(vdn)
let isum0 = idp0 + idn0
let idiff0 = idp0 - idn0
let headroom0 = v(vdd) - v(tail)
set isum = "$&isum0"
set idiff0 = "$&idiff0"
set headroom = "$&headroom0"

* second point: 1 mV across the gates, split evenly
alter vinp dc = 0.3505
alter vinn dc = 0.3495
op
let idiff1 = i(vdp) - i(vdn)

let gm = ($idiff0 - idiff1) / 1m
if abs($isum - 200u) > 1u
  echo "pair_offset: tail current does not reach the drains"
  quit 1
end
if $headroom < 0.05
  echo "pair_offset: tail source out of compliance"
  quit 1
end
if gm <= 0
  echo "pair_offset: no transconductance found"
  quit 1
end
let vos_mv = 1e3 * $idiff0 / gm
let gm_ms = 1e3 * gm
echo "vos_mv = $&vos_mv"
echo "gm_ms = $&gm_ms"
.endc
.end
