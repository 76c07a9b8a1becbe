* HBM tester: 100 pF and 1.5 kOhm with 1 pF, 10 pF and 5 uH parasitics, 0.15 ns switch

.subckt hbm_tester PIN GND vzap=2000

* storage capacitor, charged to vzap; the unpowered decks start with uic
Cesd store GND 100p ic={vzap}

* relay: conductance swept from 1 pS to 10 S over 0.15 ns
Vrelay relay GND PWL(0 0 0.15n 1)
Brelay store a I = v(store, a) * pow(10, 13 * v(relay) - 12)

* charger: 1 S to vzap until the relay closes, so that a deck started from its operating
* point finds the capacitor charged. An .ic there stalled the operating point at some corners.
Bcharge store GND I = (v(store, GND) - vzap) * (1 - v(relay))

* discharge network
Cs a GND 1p
Resd a b 1.5k
Ls b PIN 5u
Ct PIN GND 10p

* step guard: corners every 10 ps over the first 5 ns hold the time step to 10 ps
Vtick tick GND PULSE(0 1 0 10p 10p 10p 30p 167)
Rtick tick GND 1k
.ends hbm_tester
