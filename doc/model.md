# Behavioural model

The Verilog-A model of narzcd is not built yet. This page fixes what it must do, so that its bench cannot pass for the wrong reason.

## Structure

`model/narzcd.va` is compiled with OpenVAF and uses smooth functions and `ddt` only. It holds an input offset, a preamplifier with a tanh-limited transconductance into one pole, a second stage with a tanh-limited current into a capacitance, a smooth output switch, and the supply current of each range. The gain, pole, offset and current come from block runs that the model bench makes at the run's corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

## Supply ripple

A linear coupling from VDD to the input offset gives no mean trip shift under a symmetric square ripple, whatever its gain and pole, because the offset moves up and down by the same amount. The model therefore carries, beside the coupling with its pole, a smooth even-order term in the supply deviation (for example a coefficient times the square of the filtered deviation). Both are fitted to transistor ripple runs at each corner, and the ripple-frequency sweep records the model's mean shift beside the transistors' at 10 and 50 MHz.

## Delay agreement

The model bench runs the model and the transistors on the delay bench's stimulus, in both directions. For each direction the error is (model delay - transistor delay) / transistor delay, and `delay_error_pct` is 100 times the largest absolute value of the two. A model that is too fast therefore fails exactly as one that is too slow, and an error in the direction that is not the worst is still seen.
