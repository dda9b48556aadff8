// Carries the received words of one lane from its own word clock into the logic clock.
module rx_fifo (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rx_word_clock,
  input  logic [15:0] rx_word,
  output logic [15:0] word,
  output logic        valid,
  output logic [3:0]  write_seen      // write pointer as seen from clk, binary
);

  // WRITE SIDE
  // Words are taken on the falling edge, where the deserialiser holds them stable. Only the word
  // register runs on that edge, because the kit has no falling-edge flop and the flow gives every
  // such flop a clock inverter of its own. The entries and the pointer follow on the rising edge,
  // half a word later.
  logic [15:0]      taken;
  logic [1:0]       write_reset;
  logic [3:0]       write_binary, write_gray;
  logic [7:0][15:0] memory;

  always_ff @(negedge rx_word_clock or negedge rst_n)
    if (!rst_n) taken <= '0;
    else        taken <= rx_word;

  always_ff @(posedge rx_word_clock or negedge rst_n)
    if (!rst_n) write_reset <= '0;
    else        write_reset <= {write_reset[0], 1'b1};

  always_ff @(posedge rx_word_clock or negedge write_reset[1])
    if (!write_reset[1]) begin
      write_binary <= '0;
      write_gray   <= '0;
      memory       <= '0;
    end else begin
      memory[write_binary[2:0]] <= taken;
      write_binary <= write_binary + 4'd1;
      write_gray   <= (write_binary + 4'd1) ^ ((write_binary + 4'd1) >> 1);
    end

  // POINTER CROSSING
  logic [3:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
    end

  assign write_seen = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

  // READ SIDE
  // Reading starts two words behind the crossed pointer, so the writer stays at least two
  // entries clear of the word being read at any phase of the two clocks. The word read stays
  // in its entry until the writer comes round again, so it is not copied into a register.
  logic [3:0] read_binary;
  logic [2:0] read_last;
  logic       running;
  logic [3:0] level;

  assign level = write_seen - read_binary;
  assign word  = memory[read_last];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_binary <= '0;
      read_last   <= '0;
      running     <= 1'b0;
      valid       <= 1'b0;
    end else begin
      if (!running)          running <= level >= 4'd2;
      else if (level == '0)  running <= 1'b0;
      valid <= running && level != '0;
      if (running && level != '0) begin
        read_last   <= read_binary[2:0];
        read_binary <= read_binary + 4'd1;
      end
    end

endmodule
