name: nor8_load
function: "Z = !(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) while EN_N = 0"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_nor4_1, sg13g2_nor4_1, sg13g2_and2_1, 30.84 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: A0, direction: input}
  - {name: A1, direction: input}
  - {name: A2, direction: input}
  - {name: A3, direction: input}
  - {name: A4, direction: input}
  - {name: A5, direction: input}
  - {name: A6, direction: input}
  - {name: A7, direction: input}
  - {name: EN_N, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
