* Wire loads of the schematic core

* estimated loads
* Only the schematic stability bench adds this file, because the drawn core
* brings its own wiring and LVS refuses cparasitic. The nodes are the core's
* nets under the benches' instance names (xdut, xcore). Estimated for a 300 um
* row of fingers with centre-fed straps and short feeds.
XCw_gate xdut.xcore.gate 0 cparasitic c=30f
XCw_src xdut.src 0 cparasitic c=40f
XCw_tank xdut.tank 0 cparasitic c=40f
XCw_rfin rfin 0 cparasitic c=15f
XCw_rfout rfout 0 cparasitic c=15f
XCw_casc xdut.xcore.casc 0 cparasitic c=20f
