* Self-biased inverter on the regulated rail: input bias and the loop's sensed replica
.subckt afe_replica vbias vafe vnw vss

XMn vbias vbias vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ two units of the stages' inverter
XMp vbias vbias vafe vnw sg13_lv_pmos w=3u l=0.13u ng=1    $ same unit as the stages
XCd vbias vss cap_cmim w=10u l=10u                         $ 150 fF, holds the bias through data transitions on the coupling caps
.ends afe_replica
