* Pad termination, 2 x 50 ohm rppd to a decoupled centre tap
.subckt rx_term padp padn vdd vss

* termination
XRp padp ctap vss rppd w=8u l=1.27u b=0 m=1   $ 50 ohm with both heads, term_ac tt schematic
XRn padn ctap vss rppd w=8u l=1.27u b=0 m=1   $ same as XRp
XCtap ctap vss cap_cmim w=45u l=45u           $ 3 pF common-mode decoupling

* ESD
XDpu vdd padp vss diodevdd_2kv
XDpd vdd padp vss diodevss_2kv
XDnu vdd padn vss diodevdd_2kv
XDnd vdd padn vss diodevss_2kv

* pad metal
XCpp padp vss cparasitic c=147f               $ 200 fF per side in all, term_ac tt schematic
XCpn padn vss cparasitic c=147f
.ends rx_term
