# Bandgap

The bandgap is not built yet. This note holds the rules that its benches must follow when it is, so
that the cases of the second review of the plan stay closed. Each rule has a row in signoff/pending
until the bench that carries it exists.

## Start-up

Below diode turn-on both Banba branches are equal resistors, and the error amplifier sees well under a
millivolt there. An offset of the wrong sign then drives the core down, and VREF can stay near 0.24 V or
fall to 0.

- Every bandgap bench, mismatch samples included, starts from a discharged circuit and a supply ramp.
  No initial condition, nodeset or operating-point guess is used.
- The start-up circuit releases only when the core current is a large fraction of its nominal value,
  where the branch difference is tens of millivolts.
- The startup figure is printed only when the final VREF lies within 0.57 V to 0.63 V, so a latched
  core prints nothing and fails the row.
- A schematic case of our own adds an error-amplifier offset of plus and minus 5 sigma and must start.

## Reference noise

The DAC multiplies VREFP by the code, so the reference's noise reaches the stage unshaped. VREF noise
in the 166.7 kHz band, with the wideband part that sampling folds into the band, is held at or below
60 uVrms at every corner in a row of our own, on the extracted netlist. The MDAC's sndr loop adds that
much noise, scaled by each period's DAC code.

## Bias output

IBIAS_OUT is VREF/R3 and follows the rppd corner. It is measured into an NMOS diode at every corner and
every mismatch sample, and a row of our own holds it within 1.7 uA to 2.3 uA, the interface range of
the MDAC's IBIAS port.
