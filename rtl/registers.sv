// Control, override and status registers of all lanes.
module registers #(parameter int LANES = 8) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [7:0]              address,
  input  logic                    write,
  input  logic [31:0]             write_data,
  output logic [31:0]             read_data,
  // CONTROL
  output logic                    enable,
  output logic                    restart,
  // OVERRIDES
  output logic [LANES-1:0][8:0]   override_enable,
  output logic [LANES-1:0][31:0]  override_codes,
  output logic [LANES-1:0][31:0]  override_codes2,
  // STATUS
  input  logic [LANES-1:0][31:0]  status,
  input  logic [LANES-1:0][31:0]  codes,
  input  logic [LANES-1:0][31:0]  codes2,
  input  logic [LANES-1:0][31:0]  errors
);

  // ADDRESS MAP
  localparam logic [7:0] CONTROL    = 8'h00;
  localparam logic [7:0] LANE_BASE  = 8'h10;
  localparam logic [2:0] STATUS     = 3'd0;
  localparam logic [2:0] CODES      = 3'd1;
  localparam logic [2:0] CODES2     = 3'd2;
  localparam logic [2:0] ERRORS     = 3'd3;
  localparam logic [2:0] OVR_ENABLE = 3'd4;
  localparam logic [2:0] OVR_CODES  = 3'd5;
  localparam logic [2:0] OVR_CODES2 = 3'd6;

  logic       lane_hit;
  logic [2:0] lane, offset;

  assign lane_hit = address >= LANE_BASE && address < LANE_BASE + 8'(8 * LANES);
  assign lane     = 3'((address - LANE_BASE) >> 3);
  assign offset   = address[2:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable          <= 1'b1;
      restart         <= 1'b0;
      override_enable <= '0;
      override_codes  <= '0;
      override_codes2 <= '0;
    end else begin
      restart <= write && address == CONTROL && write_data[1];
      if (write && address == CONTROL) enable <= write_data[0];
      if (write && lane_hit)
        case (offset)
          OVR_ENABLE: override_enable[lane] <= write_data[8:0];
          OVR_CODES:  override_codes[lane]  <= write_data & 32'h011f_ffff;
          OVR_CODES2: override_codes2[lane] <= write_data & 32'h1f1f_3f3f;
          default: ;
        endcase
    end

  // READS
  always_comb begin
    read_data = '0;
    if (address == CONTROL) read_data = {31'd0, enable};
    else if (lane_hit)
      case (offset)
        STATUS:     read_data = status[lane];
        CODES:      read_data = codes[lane];
        CODES2:     read_data = codes2[lane];
        ERRORS:     read_data = errors[lane];
        OVR_ENABLE: read_data = {23'd0, override_enable[lane]};
        OVR_CODES:  read_data = override_codes[lane];
        OVR_CODES2: read_data = override_codes2[lane];
        default: ;
      endcase
  end

endmodule
