// Fabric block: a configuration chain of kit flip-flops loads cfgbit cells, whose outputs select rmux4_lr and rmux4_tg cells and gate pnor8_sl cells.
module glue_block (
  input         clk,
  input         rst_n,
  input         cfg_in,
  input         cfg_we,
  input         data_in,
  output        cfg_out,
  output [13:0] mux_out,
  output [13:0] tg_out,
  output [13:0] nor_out
);

  localparam integer N = 14;
  localparam integer DATA_BITS = 16;

  // CONFIGURATION CHAIN AND DATA REGISTER
  wire [N-1:0] cfg_chain;
  wire [DATA_BITS-1:0] data;

  glue_shift #(.BITS(N)) cfg_shift (
    .clk(clk),
    .rst_n(rst_n),
    .in(cfg_in),
    .q(cfg_chain)
  );

  glue_shift #(.BITS(DATA_BITS)) data_shift (
    .clk(clk),
    .rst_n(rst_n),
    .in(data_in),
    .q(data)
  );

  assign cfg_out = cfg_chain[N-1];

  wire [N-1:0] cfg_q;
  wire [N-1:0] cfg_q_n;

  // FABRIC CELLS
  // Mux i takes S0 from bit i and S1 from bit i + 1, so every pair of bits feeds one mux. Data bits
  // are spread so that neighbouring cells read different bits.
  wire [N-1:0] mux_z;
  wire [N-1:0] tg_z;
  wire [N-1:0] nor_z;

  genvar i;
  generate
    for (i = 0; i < N; i = i + 1) begin : cell
      cfgbit bit_cell (
        .D(cfg_chain[i]),
        .WE(cfg_we),
        .Q(cfg_q[i]),
        .Q_N(cfg_q_n[i])
      );

      rmux4_lr mux_cell (
        .I0(data[i % DATA_BITS]),
        .I1(data[(i + 3) % DATA_BITS]),
        .I2(data[(i + 7) % DATA_BITS]),
        .I3(data[(i + 11) % DATA_BITS]),
        .S0(cfg_q[i]),
        .S0_N(cfg_q_n[i]),
        .S1(cfg_q[(i + 1) % N]),
        .S1_N(cfg_q_n[(i + 1) % N]),
        .Z(mux_z[i])
      );

      rmux4_tg tg_cell (
        .I0(data[(i + 2) % DATA_BITS]),
        .I1(data[(i + 6) % DATA_BITS]),
        .I2(data[(i + 10) % DATA_BITS]),
        .I3(data[(i + 13) % DATA_BITS]),
        .S0(cfg_q[(i + 2) % N]),
        .S0_N(cfg_q_n[(i + 2) % N]),
        .S1(cfg_q[(i + 3) % N]),
        .S1_N(cfg_q_n[(i + 3) % N]),
        .Z(tg_z[i])
      );

      pnor8_sl nor_cell (
        .A0(data[(i + 1) % DATA_BITS]),
        .A1(data[(i + 2) % DATA_BITS]),
        .A2(data[(i + 4) % DATA_BITS]),
        .A3(data[(i + 5) % DATA_BITS]),
        .A4(data[(i + 8) % DATA_BITS]),
        .A5(data[(i + 9) % DATA_BITS]),
        .A6(data[(i + 12) % DATA_BITS]),
        .A7(data[(i + 14) % DATA_BITS]),
        .SL(cfg_q_n[(i + 2) % N]),
        .Z(nor_z[i])
      );
    end
  endgenerate

  // CAPTURE REGISTERS
  reg [N-1:0] mux_q;
  reg [N-1:0] tg_q;
  reg [N-1:0] nor_q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mux_q <= {N{1'b0}};
      tg_q <= {N{1'b0}};
      nor_q <= {N{1'b0}};
    end else begin
      mux_q <= mux_z;
      tg_q <= tg_z;
      nor_q <= nor_z;
    end

  assign mux_out = mux_q;
  assign tg_out = tg_q;
  assign nor_out = nor_q;

endmodule

module glue_shift #(
  parameter integer BITS = 8
) (
  input                 clk,
  input                 rst_n,
  input                 in,
  output reg [BITS-1:0] q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= {BITS{1'b0}};
    else
      q <= {q[BITS-2:0], in};

endmodule
