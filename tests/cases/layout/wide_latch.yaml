name: wide_latch
max_sites: 9
ports:
  - {name: D, direction: input}
  - {name: WE, direction: input}
  - {name: Q, direction: output}
  - {name: Q_N, direction: output}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
