// Control, status and writable code registers of all lanes.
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
  // WRITES TO THE LANES
  output logic [LANES-1:0]        codes_write,
  output logic [LANES-1:0]        codes2_write,
  output logic [LANES-1:0]        hold_write,
  // READ BACK
  input  logic [31:0]             engine,
  input  logic [LANES-1:0][31:0]  status,
  input  logic [LANES-1:0][31:0]  codes,
  input  logic [LANES-1:0][31:0]  codes2,
  input  logic [LANES-1:0][31:0]  errors,
  input  logic [LANES-1:0]        hold
);

  // ADDRESS MAP
  localparam logic [7:0] CONTROL   = 8'h00;
  localparam logic [7:0] ENGINE    = 8'h04;
  localparam logic [7:0] LANE_BASE = 8'h10;
  localparam logic [2:0] STATUS    = 3'd0;
  localparam logic [2:0] CODES     = 3'd1;
  localparam logic [2:0] CODES2    = 3'd2;
  localparam logic [2:0] ERRORS    = 3'd3;
  localparam logic [2:0] HOLD      = 3'd4;

  logic       lane_hit;
  logic [2:0] lane, offset;

  assign lane_hit = address >= LANE_BASE && address < LANE_BASE + 8'(8 * LANES);
  assign lane     = 3'((address - LANE_BASE) >> 3);
  assign offset   = address[2:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable  <= 1'b1;
      restart <= 1'b0;
    end else begin
      restart <= write && address == CONTROL && write_data[1];
      if (write && address == CONTROL) enable <= write_data[0];
    end

  always_comb begin
    codes_write  = '0;
    codes2_write = '0;
    hold_write   = '0;
    if (write && lane_hit)
      case (offset)
        CODES:  codes_write[lane]  = 1'b1;
        CODES2: codes2_write[lane] = 1'b1;
        HOLD:   hold_write[lane]   = 1'b1;
        default: ;
      endcase
  end

  // READS
  always_comb begin
    read_data = '0;
    if (address == CONTROL) read_data = {31'd0, enable};
    else if (address == ENGINE) read_data = engine;
    else if (lane_hit)
      case (offset)
        STATUS: read_data = status[lane];
        CODES:  read_data = codes[lane];
        CODES2: read_data = codes2[lane];
        ERRORS: read_data = errors[lane];
        HOLD:   read_data = {31'd0, hold[lane]};
        default: ;
      endcase
  end

endmodule
