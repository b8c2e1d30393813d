name: no_stored_value
release: 1
function: "latch; Q follows D while WE = 1"
ports:
  - {name: D, direction: input}
  - {name: WE, direction: input}
  - {name: Q, direction: output, function: IQ}
  - {name: VDD, direction: power}
  - {name: VSS, direction: ground}
latch: {enable: WE, data: D, state: IQ, state_n: IQN}
state_nodes: {IQ: S, IQN: S_N}
standby:
  - {WE: 0, D: 0, IQ: 0}
  - {WE: 0, D: 1}
