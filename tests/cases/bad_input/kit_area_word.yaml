name: kit_area_word
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
kit_equivalent: {cells: [nokit_cell], area_um2: large}
