// Control, status and writable code registers of all lanes.
module registers #(parameter int LANES = 8) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [7:0]              address,
  input  logic                    write,
  input  logic [31:0]             write_data,
  output logic [31:0]             read_data,
  output logic [29:0]             written,          // data of the last write, a clock later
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

  // WRITE PORT
  // The write is registered before it is decoded, so the bus reaches no code register in the
  // same clock. A written value lands a clock later.
  logic       write_held;
  logic [7:0] write_address;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_held    <= 1'b0;
      write_address <= '0;
      written       <= '0;
    end else begin
      write_held <= write;
      if (write) begin
        write_address <= address;
        written       <= write_data[29:0];
      end
    end

  // WRITES
  logic       write_lane_hit;
  logic [2:0] write_lane;

  assign write_lane_hit = write_address >= LANE_BASE && write_address < LANE_BASE + 8'(8 * LANES);
  assign write_lane     = 3'((write_address - LANE_BASE) >> 3);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable  <= 1'b1;
      restart <= 1'b0;
    end else begin
      restart <= write_held && write_address == CONTROL && written[1];
      if (write_held && write_address == CONTROL) enable <= written[0];
    end

  always_comb begin
    codes_write  = '0;
    codes2_write = '0;
    hold_write   = '0;
    if (write_held && write_lane_hit)
      case (write_address[2:0])
        CODES:  codes_write[write_lane]  = 1'b1;
        CODES2: codes2_write[write_lane] = 1'b1;
        HOLD:   hold_write[write_lane]   = 1'b1;
        default: ;
      endcase
  end

  // READS
  // Read data is registered, a clock after its address, so no path runs from the bus in to out.
  logic [31:0] selected;
  logic        lane_hit;
  logic [2:0]  lane, offset;

  assign lane_hit = address >= LANE_BASE && address < LANE_BASE + 8'(8 * LANES);
  assign lane     = 3'((address - LANE_BASE) >> 3);
  assign offset   = address[2:0];

  always_comb begin
    selected = '0;
    if (address == CONTROL) selected = {31'd0, enable};
    else if (address == ENGINE) selected = engine;
    else if (lane_hit)
      case (offset)
        STATUS: selected = status[lane];
        CODES:  selected = codes[lane];
        CODES2: selected = codes2[lane];
        ERRORS: selected = errors[lane];
        HOLD:   selected = {31'd0, hold[lane]};
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_data <= '0;
    else        read_data <= selected;

endmodule
