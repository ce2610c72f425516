* Receiver pad termination
.subckt rx_term rxp rxn vcm vdd vss

* ESD diodes
XDPU vdd rxp vss diodevdd_2kv $ about 26 fF at 0.4 V reverse
XDPD vdd rxp vss diodevss_2kv $ about 27 fF at 0.8 V reverse
XDNU vdd rxn vss diodevdd_2kv $ about 26 fF at 0.4 V reverse
XDND vdd rxn vss diodevss_2kv $ about 27 fF at 0.8 V reverse

* pad capacitance
XCP rxp vss cap_cmim w=9.8u l=9.8u $ 144 fF, tops the pin up to 200 fF at tt
XCN rxn vss cap_cmim w=9.8u l=9.8u $ 144 fF, tops the pin up to 200 fF at tt

* termination
XRP rxp vcm vss rppd w=10u l=1.65u b=0 $ 50 ohm, 10u wide for 4 mA of long-run current
XRN rxn vcm vss rppd w=10u l=1.65u b=0 $ 50 ohm, 10u wide for 4 mA of long-run current

* centre tap
XCV vcm vss cap_cmim w=45u l=45u $ 3 pF decoupling
.ends
