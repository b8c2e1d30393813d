name: xor2
function: "Z = A ^ B"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_xor2_1, 14.52 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
