name: aoi22
function: "Y = !(A1 & A2 | B1 & B2)"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_a22oi_1, 10.89 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: A1, direction: input}
  - {name: A2, direction: input}
  - {name: B1, direction: input}
  - {name: B2, direction: input}
  - {name: Y, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
