name: mux4_tree
function: "Z = S1 ? (S0 ? I3 : I2) : (S0 ? I1 : I0)"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_mux4_1, 38.1 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: I0, direction: input}
  - {name: I1, direction: input}
  - {name: I2, direction: input}
  - {name: I3, direction: input}
  - {name: S0, direction: input}
  - {name: S0_N, direction: input}
  - {name: S1, direction: input}
  - {name: S1_N, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
