* Clock receiver for one differential pair
.subckt pi_clkrx inp inn outp outn vdd vss
XIp inp nodep vdd vss pi_inv wn=0.6u wp=1.2u    $ 3.6 fF pin load, 50 ohm source
XIn inn noden vdd vss pi_inv wn=0.6u wp=1.2u    $ 3.6 fF pin load, 50 ohm source

* Weak cross-coupled pair pulls the two halves into step.
XIxp nodep noden vdd vss pi_inv wn=0.2u wp=0.4u  $ a third of the main inverter
XIxn noden nodep vdd vss pi_inv wn=0.2u wp=0.4u  $ a third of the main inverter

XIop nodep outp vdd vss pi_inv wn=1u wp=2u      $ four mux inputs and wire
XIon noden outn vdd vss pi_inv wn=1u wp=2u      $ four mux inputs and wire
.ends pi_clkrx
