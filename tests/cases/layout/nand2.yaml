name: nand2
function: "Y = !(A & B)"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_nand2_1, 7.26 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Y, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
