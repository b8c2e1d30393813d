name: mux4_tree
function: "Z = S1 ? (S0 ? I3 : I2) : (S0 ? I1 : I0)"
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
