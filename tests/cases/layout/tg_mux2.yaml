name: tg_mux2
function: "Z = !(S ? A1 : A0)"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_mux2_1, 18.14 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: A0, direction: input}
  - {name: A1, direction: input}
  - {name: S, direction: input}
  - {name: S_N, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
