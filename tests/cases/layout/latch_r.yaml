name: latch_r
function: "latch; Q follows D while G = 1, and R = 1 clears it"
# kit equivalent, for the area table in doc/synthesis.rst only: sg13g2_dlhrq_1, 27.22 um2
# (a suite case has no kit_equivalent key, so that its width is bounded only by the synthesiser's default)
ports:
  - {name: D, direction: input}
  - {name: G, direction: input}
  - {name: R, direction: input}
  - {name: Q, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
