name: kit_area_short
ports:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
kit_equivalent: {cells: [nokit_cell], area_um2: 21.7}   # 5 sites; the cell is drawn at 6
