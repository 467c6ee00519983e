* Replica self-biased inverter for the input bias
.subckt afe_replica vbias vdd vss

* inverter, input tied to output
XMn vbias vbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ one finger of the gm inverter, same trip point
XMp vbias vbias vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   $ p/n 1.5 as in the gm inverter

* decoupling
XCd vbias vss cap_cmim w=10u l=10u   $ 150 fF, holds the bias through data transitions on the coupling caps
.ends afe_replica
