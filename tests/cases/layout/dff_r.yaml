name: dff_r
function: "flip-flop; Q takes D at the rising edge of CLK, and R = 1 clears it"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_dfrbpq_1, 48.99 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: D, direction: input}
  - {name: CLK, direction: input}
  - {name: R, direction: input}
  - {name: Q, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
