// Real-number model of both ends of a noonecho link, one sample a UI at each slicer.
`timescale 1ps/1ps
module link_model #(parameter int LANES = 8, parameter int PHASE_BITS = 6, parameter int BALANCE_BITS = 7) (
  input  logic                   clk_a,
  input  logic                   clk_b,

  // END A
  input  logic [LANES-1:0][15:0] tx_word_a,
  input  logic [LANES-1:0]       idle_a,
  input  logic [LANES-1:0][4:0]  pu_a, pd_a,
  input  logic [LANES-1:0][BALANCE_BITS-1:0] balance_a,
  input  logic [LANES-1:0]       tap_sign_a,
  input  logic [LANES-1:0][4:0]  tap_a,
  input  logic [LANES-1:0][5:0]  trim_even_a, trim_odd_a,
  input  logic [LANES-1:0][PHASE_BITS-1:0] rx_phase_a,
  input  logic [LANES-1:0][PHASE_BITS-1:0] tx_phase_a,
  input  logic [LANES-1:0]       cal_select_pd_a,
  output logic [LANES-1:0]       cal_compare_a,
  output logic [LANES-1:0]       rx_word_clock_a,
  output logic [LANES-1:0][15:0] rx_word_a,

  // END B
  input  logic [LANES-1:0][15:0] tx_word_b,
  input  logic [LANES-1:0]       idle_b,
  input  logic [LANES-1:0][4:0]  pu_b, pd_b,
  input  logic [LANES-1:0][BALANCE_BITS-1:0] balance_b,
  input  logic [LANES-1:0]       tap_sign_b,
  input  logic [LANES-1:0][4:0]  tap_b,
  input  logic [LANES-1:0][5:0]  trim_even_b, trim_odd_b,
  input  logic [LANES-1:0][PHASE_BITS-1:0] rx_phase_b,
  input  logic [LANES-1:0][PHASE_BITS-1:0] tx_phase_b,
  input  logic [LANES-1:0]       cal_select_pd_b,
  output logic [LANES-1:0]       cal_compare_b,
  output logic [LANES-1:0]       rx_word_clock_b,
  output logic [LANES-1:0][15:0] rx_word_b
);

  localparam int ENDS = 2;
  localparam int SLOTS = ENDS * LANES;
  // A received word holds the decisions on our bits 16 (w - 2) - L onwards, once w words of ours have
  // gone out, and the far bit sampled with our bit k is the far end's bit k - 16.
  localparam int HISTORY = 1024;                  // bits kept for each lane, a power of two
  localparam int FLIGHT_BITS = 16;
  localparam int PIPELINE_WORDS = 2;
  localparam int FORWARD_PS = 1700;               // forwarded clock to the received word clock
  localparam int FAR_PRE = 2;
  localparam int FAR_POST = 40;
  localparam int FAR_CURSORS = FAR_PRE + FAR_POST + 1;
  localparam int ECHO_PRE = 1;
  localparam int ECHO_POST = 11;
  localparam int ECHO_CURSORS = ECHO_PRE + ECHO_POST + 1;
  localparam int XTALK_PRE = 2;
  localparam int XTALK_POST = 12;
  localparam int XTALK_CURSORS = XTALK_PRE + XTALK_POST + 1;
  localparam int AGGRESSORS = 4;                  // neighbour below and above, at our end (NEXT) and the far end (FEXT)
  localparam real XTALK_FLOOR_MV = 0.01;          // smaller crosstalk cursors stay in the statistical eye only
  localparam int MAX_FAR_POINTS = 8192;
  localparam int MAX_XTALK_POINTS = 4096;
  localparam int MAX_ECHO_POINTS = 4096;
  localparam int TAP_MAX = 31;
  localparam int MAX_TAP_POINTS = 1024;
  localparam int TAP_EDGES = 5;                   // tap_data edges of bits k .. k - 4 that can move sample k
  localparam int PHASE_CODES = 1 << PHASE_BITS;
  localparam int BALANCE_CODES = 1 << BALANCE_BITS;
  localparam int CHUNK = 8;                       // cursors summed by one table look-up
  localparam int PATTERNS = 1 << CHUNK;
  localparam int FAR_CHUNKS = (FAR_CURSORS + CHUNK - 1) / CHUNK;
  localparam int ECHO_CHUNKS = (ECHO_CURSORS + CHUNK - 1) / CHUNK;
  localparam int XTALK_CHUNKS = (XTALK_CURSORS + CHUNK - 1) / CHUNK;
  localparam int ECHO = 0, FAR = 1, XTALK = 2;   // cursor kinds
  localparam int GAUSS_POINTS = 4096;
  localparam int BUFFER = 64;
  localparam real SLICER_LIMIT_MV = 600.0;        // sum_p - sum_n cannot leave the supply

  // PARAMETERS
  real vdd, ui_ps, grid_ps, far_start_ps, echo_start_ps;
  real far_pulse_mv [0:MAX_FAR_POINTS-1];
  real echo_pulse_mv [0:BALANCE_CODES*MAX_ECHO_POINTS-1];
  real next_pulse_mv [0:MAX_XTALK_POINTS-1];
  real fext_pulse_mv [0:MAX_XTALK_POINTS-1];
  real xtalk_start_ps;
  integer far_points, echo_points, xtalk_points, fext_points;
  real idle_level_mv, far_mid_mv, zq_ohm, noise_mv, jitter_ps;
  real echo_mid_mv [0:BALANCE_CODES-1];
  real tap_mv [0:62];
  real tap_mid_mv [0:62];
  real slicer_raw_mv [0:1];
  real slicer_trim_mv [0:1];
  real cal_pu_ohm [0:31];
  real cal_pd_ohm [0:31];
  real sample_ps [0:PHASE_CODES-1];
  real edge_ps [0:PHASE_CODES-1];
  real tap_lag_ps, tap_wave_start_ps, xtalk_launch_ps;
  real tap_rise_mv [0:2*MAX_TAP_POINTS-1];        // off, then full scale, from the level before the edge
  real tap_fall_mv [0:2*MAX_TAP_POINTS-1];
  integer tap_points = 0, tap_fall_points = 0, params_format = 0;
  bit loaded = 0;

  // KNOBS
  integer zq_state [0:SLOTS-1];
  real offset_knob_mv [0:2*SLOTS-1];
  real tap_need_mv [0:SLOTS-1];
  bit tap_need_on [0:SLOTS-1];
  bit clock_stopped [0:SLOTS-1];
  bit no_eye [0:SLOTS-1];
  integer latency [0:SLOTS-1];
  integer parity [0:SLOTS-1];
  int unsigned noise_state [0:SLOTS-1];
  int unsigned jitter_state [0:SLOTS-1];
  int unsigned compare_seed [0:SLOTS-1];
  real gauss_table [0:GAUSS_POINTS-1];
  real skew_ps = 0.0;
  bit far_clock_source = 1'b0;                    // the far data moves with the far lane's tx code
  real source_phase_ps = 0.0;                     // end A's clock source against end B's, from the placement below
  real far_pad_ps = 0.0;                          // the bench's far source to the far pad's mid crossing
  real far_centre_ps;                             // midway between the far pulse's half-height points
  real noise_scale = 1.0;
  real jitter_scale = 1.0;

  // LANE STATE
  integer words [0:ENDS-1];
  integer symbol [0:SLOTS*HISTORY-1];             // +1, -1, or 0 while the driver idles
  integer held [0:SLOTS*HISTORY-1];               // last bit sent up to here, as the tap sees it
  integer pattern [0:SLOTS*HISTORY-1];            // bit t is bit k - t of the last CHUNK, 1 for a one
  bit full [0:SLOTS*HISTORY-1];                   // all CHUNK sent with the driver on
  integer run [0:SLOTS-1];
  integer last_bit [0:SLOTS-1];
  integer last_active [0:SLOTS-1];               // newest bit sent with the driver on
  bit idle_known [0:SLOTS-1];
  longint linked_codes [0:SLOTS-1];               // codes seen while both ends send, -1 otherwise
  logic [15:0] received [0:SLOTS-1];
  logic compare_out [0:SLOTS-1];

  // CURSORS AT THE LANE'S PRESENT CODES
  real far_cursor [0:SLOTS*FAR_CURSORS-1];
  real far_slope [0:SLOTS*FAR_CURSORS-1];
  real echo_cursor [0:SLOTS*ECHO_CURSORS-1];
  real echo_slope [0:SLOTS*ECHO_CURSORS-1];
  // sums of CHUNK neighbouring cursors for each pattern of their bits
  real far_table [0:SLOTS*FAR_CHUNKS*PATTERNS-1];
  real far_slope_table [0:SLOTS*FAR_CHUNKS*PATTERNS-1];
  real echo_table [0:SLOTS*ECHO_CHUNKS*PATTERNS-1];
  real echo_slope_table [0:SLOTS*ECHO_CHUNKS*PATTERNS-1];
  integer far_list [0:SLOTS*FAR_CHUNKS-1];
  integer echo_list [0:SLOTS*ECHO_CHUNKS-1];
  integer far_used [0:SLOTS-1];
  integer echo_used [0:SLOTS-1];
  real input_buffer [0:SLOTS*BUFFER-1];
  integer lowest_bit [0:PATTERNS-1];
  // crosstalk cursors of aggressor a at lane slot n sit at (n AGGRESSORS + a) XTALK_CURSORS, and each
  // significant chunk of them has a table, its aggressor's slot, its newest bit's place from ours, and
  // its first cursor and count
  real xtalk_cursor [0:SLOTS*AGGRESSORS*XTALK_CURSORS-1];
  real xtalk_slope [0:SLOTS*AGGRESSORS*XTALK_CURSORS-1];
  real xtalk_table [0:SLOTS*AGGRESSORS*XTALK_CHUNKS*PATTERNS-1];
  real xtalk_slope_table [0:SLOTS*AGGRESSORS*XTALK_CHUNKS*PATTERNS-1];
  integer xtalk_list [0:SLOTS*AGGRESSORS*XTALK_CHUNKS-1];
  integer xtalk_slot [0:SLOTS*AGGRESSORS*XTALK_CHUNKS-1];
  integer xtalk_offset [0:SLOTS*AGGRESSORS*XTALK_CHUNKS-1];
  integer xtalk_first [0:SLOTS*AGGRESSORS*XTALK_CHUNKS-1];
  integer xtalk_count [0:SLOTS*AGGRESSORS*XTALK_CHUNKS-1];
  integer xtalk_used [0:SLOTS-1];
  // each kind of cursor is refreshed only when a code or the skew that it depends on moves
  integer cached_far_rx [0:SLOTS-1];
  real cached_far_skew [0:SLOTS-1];
  real cached_far_offset [0:SLOTS-1];
  integer cached_rx [0:SLOTS-1];
  integer cached_tx [0:SLOTS-1];
  integer cached_balance [0:SLOTS-1];
  real cached_skew [0:SLOTS-1];
  bit cached_need [0:SLOTS-1];
  integer cached_xtalk_rx [0:SLOTS-1];
  real cached_xtalk_skew [0:SLOTS-1];
  integer cached_neighbour_tx [0:2*SLOTS-1];
  real cached_fext_move [0:2*SLOTS-1];     // the far neighbours' moves with their tx codes
  // tap transient of the edge o bits back, falling then rising tap_data, at the lane's present codes
  real tap_edge_mv [0:SLOTS*TAP_EDGES*2-1];
  real tap_edge_slope [0:SLOTS*TAP_EDGES*2-1];
  integer cached_tap_rx [0:SLOTS-1];
  integer cached_tap_tx [0:SLOTS-1];
  integer cached_tap_code [0:SLOTS-1];
  real cached_tap_skew [0:SLOTS-1];

  // CHECKS
  integer assertion_failures = 0;
  real peak_input_mv = 0.0;
  longint samples_taken = 0;

  // ASSERTIONS
  function void fail(input string message);
    assertion_failures++;
    if (assertion_failures <= 20) $display("ERROR link_model: %s (t = %0t)", message, $time);
    if (assertion_failures == 20) $display("ERROR link_model: further assertion failures are counted, not shown");
  endfunction

  // PARAMETER FILE
  task automatic read_values(input integer fd, input string key, input integer count);
    integer status;
    real value;
    for (int i = 0; i < count; i++) begin
      status = $fscanf(fd, "%f", value);
      if (status != 1) begin
        fail($sformatf("parameter %s: value %0d of %0d unreadable", key, i, count));
        return;
      end
      if (key == "vdd") vdd = value;
      else if (key == "ui_ps") ui_ps = value;
      else if (key == "grid_ps") grid_ps = value;
      else if (key == "far_start_ps") far_start_ps = value;
      else if (key == "echo_start_ps") echo_start_ps = value;
      else if (key == "idle_level_mv") idle_level_mv = value;
      else if (key == "far_mid_mv") far_mid_mv = value;
      else if (key == "zq_ohm") zq_ohm = value;
      else if (key == "noise_mv") noise_mv = value;
      else if (key == "jitter_ps") jitter_ps = value;
      else if (key == "far_pulse_mv") far_pulse_mv[i] = value;
      else if (key == "echo_pulse_mv") echo_pulse_mv[i] = value;
      else if (key == "echo_mid_mv") echo_mid_mv[i] = value;
      else if (key == "tap_mv") tap_mv[i] = value;
      else if (key == "tap_mid_mv") tap_mid_mv[i] = value;
      else if (key == "slicer_raw_mv") slicer_raw_mv[i] = value;
      else if (key == "slicer_trim_mv") slicer_trim_mv[i] = value;
      else if (key == "cal_pu_ohm") cal_pu_ohm[i] = value;
      else if (key == "cal_pd_ohm") cal_pd_ohm[i] = value;
      else if (key == "sample_ps") sample_ps[i] = value;
      else if (key == "edge_ps") edge_ps[i] = value;
      else if (key == "xtalk_start_ps") xtalk_start_ps = value;
      else if (key == "next_pulse_mv") next_pulse_mv[i] = value;
      else if (key == "fext_pulse_mv") fext_pulse_mv[i] = value;
      else if (key == "tap_lag_ps") tap_lag_ps = value;
      else if (key == "tap_wave_start_ps") tap_wave_start_ps = value;
      else if (key == "xtalk_launch_ps") xtalk_launch_ps = value;
      else if (key == "tap_rise_mv") tap_rise_mv[i] = value;
      else if (key == "tap_fall_mv") tap_fall_mv[i] = value;
    end
  endtask

  function integer expected_count(input string key);
    if (key == "far_pulse_mv" || key == "next_pulse_mv" || key == "fext_pulse_mv") return -1;
    if (key == "echo_pulse_mv") return -BALANCE_CODES;
    if (key == "tap_rise_mv" || key == "tap_fall_mv") return -2;
    if (key == "tap_mv" || key == "tap_mid_mv") return 63;
    if (key == "slicer_raw_mv" || key == "slicer_trim_mv") return 2;
    if (key == "cal_pu_ohm" || key == "cal_pd_ohm") return 32;
    if (key == "echo_mid_mv") return BALANCE_CODES;
    if (key == "sample_ps" || key == "edge_ps") return PHASE_CODES;
    if (key == "format" || key == "vdd" || key == "ui_ps" || key == "grid_ps" || key == "far_start_ps" || key == "echo_start_ps"
        || key == "idle_level_mv" || key == "far_mid_mv" || key == "zq_ohm" || key == "noise_mv" || key == "jitter_ps"
        || key == "xtalk_start_ps" || key == "tap_lag_ps" || key == "tap_wave_start_ps" || key == "xtalk_launch_ps"
        || key == "end") return 1;
    return 0;
  endfunction

  task automatic load_params();
    string file, key, rest;
    integer fd, status, count, expected, seen, format;
    if (!$value$plusargs("params=%s", file)) begin
      fail("no parameter file (+params=FILE)");
      $finish(1);
    end
    fd = $fopen(file, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open parameter file %s", file));
      $finish(1);
    end
    seen = 0;
    format = 0;
    forever begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) begin
        fail($sformatf("%s ends without its end line", file));
        break;
      end
      if (key.substr(0, 0) == "#") begin
        status = $fgets(rest, fd);
        continue;
      end
      status = $fscanf(fd, "%d", count);
      expected = expected_count(key);
      if (status != 1 || expected == 0) begin
        fail($sformatf("%s: unknown key or missing count at '%s'", file, key));
        break;
      end
      if (key == "end") break;
      if (key == "format") begin
        status = $fscanf(fd, "%d", format);
        if (format != 1 && format != 2) fail($sformatf("%s: format %0d, expected 1 or 2", file, format));
        params_format = format;
        continue;
      end
      if (expected > 0 && count != expected) fail($sformatf("%s: %s holds %0d values, expected %0d", file, key, count, expected));
      if (key == "far_pulse_mv") begin
        if (count > MAX_FAR_POINTS || count < 4) fail($sformatf("%s: far pulse of %0d points", file, count));
        far_points = count;
      end
      if (key == "next_pulse_mv" || key == "fext_pulse_mv") begin
        if (count > MAX_XTALK_POINTS || count < 4) fail($sformatf("%s: %s of %0d points", file, key, count));
        if (key == "next_pulse_mv") xtalk_points = count;
        else fext_points = count;
      end
      if (key == "echo_pulse_mv") begin
        if (count % BALANCE_CODES != 0 || count / BALANCE_CODES > MAX_ECHO_POINTS || count < 4 * BALANCE_CODES)
          fail($sformatf("%s: echo pulses of %0d points", file, count));
        echo_points = count / BALANCE_CODES;
      end
      if (key == "tap_rise_mv" || key == "tap_fall_mv") begin
        if (count % 2 != 0 || count / 2 > MAX_TAP_POINTS || count < 8)
          fail($sformatf("%s: %s of %0d points", file, key, count));
        if (key == "tap_rise_mv") tap_points = count / 2;
        else tap_fall_points = count / 2;
      end
      read_values(fd, key, count);
      seen++;
    end
    $fclose(fd);
    // format 1 has no tap waveform, so its tap is settled at every sample
    if (seen != (params_format == 2 ? 29 : 24))
      fail($sformatf("%s: %0d of %0d keys", file, seen, params_format == 2 ? 29 : 24));
    if (tap_points != tap_fall_points) fail($sformatf("%s: tap waveforms of unequal length", file));
    if (xtalk_points != fext_points) fail($sformatf("%s: NEXT and FEXT pulses of unequal length", file));
    if (ui_ps <= 0.0 || grid_ps <= 0.0) fail("ui_ps and grid_ps must be positive");
    if (pulse_far(sample_ps[PHASE_CODES / 2]) <= 0.0) fail("the far pulse is not positive at the mid phase code");
    for (int code = 1; code < PHASE_CODES; code++)
      if (sample_ps[code] <= sample_ps[code - 1] || edge_ps[code] <= edge_ps[code - 1])
        fail("phase tables must rise with code");
    far_centre_ps = pulse_centre();
    loaded = 1;
  endtask

  // PULSES ON THEIR GRID
  function real grid_value(input integer base, input integer points, input real start_ps, input real time_ps);
    real position, fraction;
    integer index;
    position = (time_ps - start_ps) / grid_ps;
    if (position < 0.0 || position >= points - 1) return 0.0;
    index = $rtoi(position);
    fraction = position - index;
    if (base == -1) return far_pulse_mv[index] * (1.0 - fraction) + far_pulse_mv[index + 1] * fraction;
    if (base == -2) return next_pulse_mv[index] * (1.0 - fraction) + next_pulse_mv[index + 1] * fraction;
    if (base == -3) return fext_pulse_mv[index] * (1.0 - fraction) + fext_pulse_mv[index + 1] * fraction;
    return echo_pulse_mv[base + index] * (1.0 - fraction) + echo_pulse_mv[base + index + 1] * fraction;
  endfunction

  function real pulse_far(input real time_ps);
    return grid_value(-1, far_points, far_start_ps, time_ps);
  endfunction

  function real pulse_next(input real time_ps);
    return grid_value(-2, xtalk_points, xtalk_start_ps, time_ps);
  endfunction

  function real pulse_fext(input real time_ps);
    return grid_value(-3, xtalk_points, xtalk_start_ps, time_ps);
  endfunction

  function real pulse_echo(input integer balance, input real time_ps);
    return grid_value(balance * echo_points, echo_points, echo_start_ps, time_ps);
  endfunction

  // TAP TRANSIENT
  // The tap's move after a tap_data edge, from the level before it, at tap magnitude 0 .. TAP_MAX. The
  // runs at magnitude 0 (feedthrough alone) and full scale are mixed by the settled steps' ratio.
  function real tap_wave(input bit rising, input integer magnitude, input real time_ps);
    real position, fraction, ratio, off, full, span;
    integer index;
    if (tap_points < 2) return 0.0;
    position = (time_ps - tap_wave_start_ps) / grid_ps;
    if (position < 0.0) return 0.0;
    index = position >= tap_points - 1 ? tap_points - 2 : $rtoi(position);
    fraction = position >= tap_points - 1 ? 1.0 : position - index;
    if (rising) begin
      off = tap_rise_mv[index] * (1.0 - fraction) + tap_rise_mv[index + 1] * fraction;
      full = tap_rise_mv[tap_points + index] * (1.0 - fraction) + tap_rise_mv[tap_points + index + 1] * fraction;
    end
    else begin
      off = tap_fall_mv[index] * (1.0 - fraction) + tap_fall_mv[index + 1] * fraction;
      full = tap_fall_mv[tap_points + index] * (1.0 - fraction) + tap_fall_mv[tap_points + index + 1] * fraction;
    end
    span = tap_mv[2 * TAP_MAX] - tap_mv[TAP_MAX];
    ratio = span == 0.0 ? 1.0 * magnitude / TAP_MAX : (tap_mv[TAP_MAX + magnitude] - tap_mv[TAP_MAX]) / span;
    return off + ratio * (full - off);
  endfunction

  // Edges of bits before k are already in the settled term -c d(k-1), so only their distance from the
  // settled level is added; the edge of bit k itself adds its whole move.
  function real tap_edge(input bit rising, input integer magnitude, input real time_ps, input bit settled);
    real wave;
    wave = tap_wave(rising, magnitude, time_ps);
    if (settled) wave -= tap_wave(rising, magnitude, tap_wave_start_ps + (tap_points - 1) * grid_ps);
    return wave;
  endfunction

  // time from the tap_data edge of our bit k - o to the sampling instant of bit k
  function real tap_time(input integer e, input integer rx_code, input integer tx_code, input real skew, input integer o);
    return echo_phase(e, rx_code, tx_code, skew) + o * ui_ps - tap_lag_ps;
  endfunction

  // Time from our own last pad edge to the sampling instant, inside one UI.
  function real echo_phase(input integer e, input integer rx_code, input integer tx_code, input real skew);
    real delay;
    delay = sample_ps[rx_code] + skew - edge_ps[tx_code] - own_shift_ps(e);
    return delay - ui_ps * $floor(delay / ui_ps);
  endfunction

  // RANDOM NUMBERS
  // Noise and jitter draw from a table of 4096 normal values filled from a fixed seed, through a linear
  // congruential index for each lane, because $dist_normal for every sample costs more than the sample.
  // CODES OF A LANE
  function integer code_rx(input integer e, input integer l);
    return e == 0 ? rx_phase_a[l] : rx_phase_b[l];
  endfunction

  function integer code_tx(input integer e, input integer l);
    return e == 0 ? tx_phase_a[l] : tx_phase_b[l];
  endfunction

  // An end that forwards the clock from its own clock source delays its lanes' data by their tx codes and
  // not the clock, so the far data moves against our sampling instant from where it sits at the middle code.
  // The bit that we sample is the one whose pulse's centre lies within half a UI of the sampling instant, so
  // the move is taken modulo one UI about it: a far move of a UI is one bit more of latency. far_lane is the
  // far end's lane whose data moves: our own lane's partner, or a neighbour of it for the far crosstalk.
  function real far_move_ps(input integer e, input integer l, input integer far_lane);
    integer code;
    real offset, away;
    if (!far_clock_source || far_lane < 0 || far_lane >= LANES) return 0.0;
    code = code_tx(1 - e, far_lane);
    if (^code === 1'bx) return 0.0;
    offset = edge_ps[PHASE_CODES / 2] - edge_ps[code];
    code = code_rx(e, l);
    if (^code === 1'bx) return offset;
    away = sample_ps[code] + offset - far_centre_ps;
    return offset - ui_ps * $floor(away / ui_ps + 0.5);
  endfunction

  function real far_offset_ps(input integer e, input integer l);
    return far_move_ps(e, l, l);
  endfunction

  // Midway between the far pulse's half-height points either side of its peak.
  function real pulse_centre();
    integer peak, low, high;
    peak = 0;
    for (int i = 1; i < far_points; i++) if (far_pulse_mv[i] > far_pulse_mv[peak]) peak = i;
    low = peak;
    while (low > 0 && far_pulse_mv[low - 1] > far_pulse_mv[peak] / 2.0) low--;
    high = peak;
    while (high < far_points - 1 && far_pulse_mv[high + 1] > far_pulse_mv[peak] / 2.0) high++;
    return far_start_ps + grid_ps * (low + high) / 2.0;
  endfunction

  // Our own pad edges when each end forwards the clock from its own clock source S. An edge at tx code c
  // leaves the pad P(c) after its end's source, and edge_ps[c] - edge_ps[32] = P(c) - P(32). The tables count
  // from the far bit's launch at the bench's launch, the far pad's mid crossing at the middle code less
  // far_pad_ps, so our own edge sits S_own - S_far + edge_ps[tx] - edge_ps[32] + far_pad_ps after it. With
  // S_A - S_B = edge_ps[32] - far_pad_ps + source_phase_ps, end A's edges move from edge_ps by
  // source_phase_ps and end B's by -2 (edge_ps[32] - far_pad_ps) - source_phase_ps, one phase of the two
  // clock sources for both ends.
  function real own_shift_ps(input integer e);
    if (!far_clock_source) return 0.0;
    if (e == 0) return source_phase_ps;
    return -2.0 * (edge_ps[PHASE_CODES / 2] - far_pad_ps) - source_phase_ps;
  endfunction

  function integer code_balance(input integer e, input integer l);
    return e == 0 ? balance_a[l] : balance_b[l];
  endfunction

  function integer code_tap(input integer e, input integer l);
    logic sign;
    logic [4:0] magnitude;
    sign = e == 0 ? tap_sign_a[l] : tap_sign_b[l];
    magnitude = e == 0 ? tap_a[l] : tap_b[l];
    return sign ? -magnitude : magnitude;
  endfunction

  function integer code_trim(input integer e, input integer l, input integer slicer);
    if (e == 0) return slicer ? trim_odd_a[l] : trim_even_a[l];
    return slicer ? trim_odd_b[l] : trim_even_b[l];
  endfunction

  // A reduction against x stands in for $isunknown, which costs a system call in every word.
  function bit codes_unknown(input integer e, input integer l);
    logic [63:0] codes;
    if (e == 0) codes = {balance_a[l], tap_sign_a[l], tap_a[l], trim_even_a[l], trim_odd_a[l], rx_phase_a[l], tx_phase_a[l]};
    else codes = {balance_b[l], tap_sign_b[l], tap_b[l], trim_even_b[l], trim_odd_b[l], rx_phase_b[l], tx_phase_b[l]};
    return ^codes === 1'bx;
  endfunction

  // CROSSTALK
  // Aggressors 0 and 1 are the lanes below and above at our own end (NEXT), timed like our echo from
  // their own pad edges; 2 and 3 are those lanes at the far end (FEXT), timed like the far data.
  function integer aggressor_slot(input integer e, input integer l, input integer a);
    integer lane, side;
    lane = a % 2 == 0 ? l - 1 : l + 1;
    side = a < 2 ? e : 1 - e;
    if (lane < 0 || lane >= LANES) return -1;
    return side * LANES + lane;
  endfunction

  function real xtalk_time(input integer e, input integer l, input integer a, input integer m, input real skew);
    if (a >= 2) return sample_ps[code_rx(e, l)] + skew + far_move_ps(e, l, a == 2 ? l - 1 : l + 1) + m * ui_ps;
    return echo_phase(e, code_rx(e, l), code_tx(e, a == 0 ? l - 1 : l + 1), skew) + m * ui_ps;
  endfunction

  function real pulse_xtalk(input integer a, input real time_ps);
    return a < 2 ? pulse_next(time_ps) : pulse_fext(time_ps);
  endfunction

  // The margin takes every neighbour at the bench's launch, xtalk_launch_ps after the far bit, where the
  // parameters give it, so that it sees the crosstalk that the lane bench sees. With each end's own clock
  // source the neighbours are lanes of the slice: ours edge at their tx codes like our own echo, and the far
  // ones launch with the far end's clock at theirs, as the training saw them.
  function real margin_xtalk_time(input integer e, input integer l, input integer a, input integer m, input real skew);
    if (params_format < 2 || far_clock_source) return xtalk_time(e, l, a, m, skew);
    return sample_ps[code_rx(e, l)] + skew - xtalk_launch_ps + m * ui_ps;
  endfunction

  function bit significant(input real cursor, input real slope);
    return cursor > 1.0e-3 || cursor < -1.0e-3 || slope * 4.0 * jitter_ps > 1.0e-3 || slope * 4.0 * jitter_ps < -1.0e-3;
  endfunction

  // CURSOR REFRESH
  // n is the lane slot, or for crosstalk the slot's aggressor n AGGRESSORS + a
  function real cursor_of(input integer kind, input integer n, input integer i, input bit slope);
    if (kind == FAR) return i < FAR_CURSORS ? (slope ? far_slope[n * FAR_CURSORS + i] : far_cursor[n * FAR_CURSORS + i]) : 0.0;
    if (kind == XTALK)
      return i < XTALK_CURSORS ? (slope ? xtalk_slope[n * XTALK_CURSORS + i] : xtalk_cursor[n * XTALK_CURSORS + i]) : 0.0;
    return i < ECHO_CURSORS ? (slope ? echo_slope[n * ECHO_CURSORS + i] : echo_cursor[n * ECHO_CURSORS + i]) : 0.0;
  endfunction

  // A chunk whose cursors all stay below a microvolt, also under 4 sigma of jitter, is skipped in the
  // sampled model; the statistical eye keeps every cursor.
  function bit chunk_significant(input integer kind, input integer n, input integer q);
    real cursor, swing;
    for (int t = 0; t < CHUNK; t++) begin
      cursor = cursor_of(kind, n, CHUNK * q + t, 0);
      swing = cursor_of(kind, n, CHUNK * q + t, 1) * 4.0 * jitter_ps;
      if (cursor > 1.0e-3 || cursor < -1.0e-3 || swing > 1.0e-3 || swing < -1.0e-3) return 1;
    end
    return 0;
  endfunction

  // Each pattern differs from the one without its lowest one bit by twice that bit's cursor.
  function void fill_chunk(input integer kind, input integer n, input integer q);
    real cursor [0:CHUNK-1];
    real cursor_slope [0:CHUNK-1];
    real sum, slope;
    integer base, lower, bit_index;
    sum = 0.0;
    slope = 0.0;
    for (int t = 0; t < CHUNK; t++) begin
      cursor[t] = cursor_of(kind, n, CHUNK * q + t, 0);
      cursor_slope[t] = cursor_of(kind, n, CHUNK * q + t, 1);
      sum -= cursor[t];
      slope -= cursor_slope[t];
    end
    base = kind == FAR ? (n * FAR_CHUNKS + q) * PATTERNS
         : kind == XTALK ? (n * XTALK_CHUNKS + q) * PATTERNS : (n * ECHO_CHUNKS + q) * PATTERNS;
    if (kind == FAR) begin
      far_table[base] = sum;
      far_slope_table[base] = slope;
    end
    else if (kind == XTALK) begin
      xtalk_table[base] = sum;
      xtalk_slope_table[base] = slope;
    end
    else begin
      echo_table[base] = sum;
      echo_slope_table[base] = slope;
    end
    for (int p = 1; p < PATTERNS; p++) begin
      lower = p & (p - 1);
      bit_index = lowest_bit[p];
      if (kind == FAR) begin
        far_table[base + p] = far_table[base + lower] + 2.0 * cursor[bit_index];
        far_slope_table[base + p] = far_slope_table[base + lower] + 2.0 * cursor_slope[bit_index];
      end
      else if (kind == XTALK) begin
        xtalk_table[base + p] = xtalk_table[base + lower] + 2.0 * cursor[bit_index];
        xtalk_slope_table[base + p] = xtalk_slope_table[base + lower] + 2.0 * cursor_slope[bit_index];
      end
      else begin
        echo_table[base + p] = echo_table[base + lower] + 2.0 * cursor[bit_index];
        echo_slope_table[base + p] = echo_slope_table[base + lower] + 2.0 * cursor_slope[bit_index];
      end
    end
  endfunction

  function void refresh_cursors(input integer e, input integer l, input real skew);
    integer n, rx, tx, balance, m, below, above, at, slot, u, tap;
    real far_time, echo_time, early, late, time_ps, far_offset, fext_below, fext_above;
    n = e * LANES + l;
    far_offset = far_offset_ps(e, l);
    rx = code_rx(e, l);
    tx = code_tx(e, l);
    balance = code_balance(e, l);
    below = l > 0 ? code_tx(e, l - 1) : -1;
    above = l < LANES - 1 ? code_tx(e, l + 1) : -1;
    if (^below === 1'bx) below = -1;
    if (^above === 1'bx) above = -1;

    // far signal: the sampling instant alone
    if (rx != cached_far_rx[n] || skew != cached_far_skew[n] || far_offset != cached_far_offset[n]) begin
      for (int i = 0; i < FAR_CURSORS; i++) begin
        m = i - FAR_PRE;
        far_time = sample_ps[rx] + skew + far_offset + m * ui_ps;
        far_cursor[n * FAR_CURSORS + i] = pulse_far(far_time) / 2.0;
        early = pulse_far(far_time - grid_ps);
        late = pulse_far(far_time + grid_ps);
        far_slope[n * FAR_CURSORS + i] = (late - early) / (4.0 * grid_ps);
      end
      far_used[n] = 0;
      for (int q = 0; q < FAR_CHUNKS; q++) begin
        if (chunk_significant(FAR, n, q)) begin
          fill_chunk(FAR, n, q);
          far_list[n * FAR_CHUNKS + far_used[n]] = q;
          far_used[n]++;
        end
      end
      cached_far_rx[n] = rx;
      cached_far_skew[n] = skew;
      cached_far_offset[n] = far_offset;
    end

    // own echo: our edge against the sampling instant, the balance and the tap need
    if (rx != cached_rx[n] || tx != cached_tx[n] || balance != cached_balance[n] || skew != cached_skew[n]
        || tap_need_on[n] != cached_need[n]) begin
      echo_time = echo_phase(e, rx, tx, skew);
      for (int i = 0; i < ECHO_CURSORS; i++) begin
        m = i - ECHO_PRE;
        echo_cursor[n * ECHO_CURSORS + i] = pulse_echo(balance, echo_time + m * ui_ps) / 2.0;
        early = pulse_echo(balance, echo_time + m * ui_ps - grid_ps);
        late = pulse_echo(balance, echo_time + m * ui_ps + grid_ps);
        echo_slope[n * ECHO_CURSORS + i] = (late - early) / (4.0 * grid_ps);
      end
      // The forced r1 takes the pulse's slope scaled down with the cursor, never up: a level forced onto a
      // cursor near its zero crossing stands for a flat post-cursor, and a ratio of tens would turn the
      // pulse's edge there into volts under jitter.
      if (tap_need_on[n]) begin
        if (tap_need_mv[n] * tap_need_mv[n] < echo_cursor[n * ECHO_CURSORS + ECHO_PRE + 1] * echo_cursor[n * ECHO_CURSORS + ECHO_PRE + 1])
          echo_slope[n * ECHO_CURSORS + ECHO_PRE + 1] *= tap_need_mv[n] / echo_cursor[n * ECHO_CURSORS + ECHO_PRE + 1];
        echo_cursor[n * ECHO_CURSORS + ECHO_PRE + 1] = tap_need_mv[n];
      end
      echo_used[n] = 0;
      for (int q = 0; q < ECHO_CHUNKS; q++) begin
        if (chunk_significant(ECHO, n, q)) begin
          fill_chunk(ECHO, n, q);
          echo_list[n * ECHO_CHUNKS + echo_used[n]] = q;
          echo_used[n]++;
        end
      end
      cached_rx[n] = rx;
      cached_tx[n] = tx;
      cached_balance[n] = balance;
      cached_skew[n] = skew;
      cached_need[n] = tap_need_on[n];
    end

    // tap transient: the sampling instant, our edges and the tap code
    tap = code_tap(e, l);
    if (rx != cached_tap_rx[n] || tx != cached_tap_tx[n] || tap != cached_tap_code[n] || skew != cached_tap_skew[n]) begin
      for (int o = 0; o < TAP_EDGES; o++)
        for (int r = 0; r < 2; r++) begin
          at = (n * TAP_EDGES + o) * 2 + r;
          time_ps = tap_time(e, rx, tx, skew, o);
          tap_edge_mv[at] = tap_edge(r, tap < 0 ? -tap : tap, time_ps, o > 0);
          tap_edge_slope[at] = (tap_edge(r, tap < 0 ? -tap : tap, time_ps + grid_ps, o > 0)
                                - tap_edge(r, tap < 0 ? -tap : tap, time_ps - grid_ps, o > 0)) / (2.0 * grid_ps);
        end
      cached_tap_rx[n] = rx;
      cached_tap_tx[n] = tx;
      cached_tap_code[n] = tap;
      cached_tap_skew[n] = skew;
    end

    // crosstalk: the sampling instant and the neighbours' edges. A cursor under the floor is left to the
    // statistical eye, so it is zero here and a chunk without one above the floor is skipped.
    fext_below = far_move_ps(e, l, l - 1);
    fext_above = far_move_ps(e, l, l + 1);
    if (rx != cached_xtalk_rx[n] || skew != cached_xtalk_skew[n] || below != cached_neighbour_tx[2 * n]
        || above != cached_neighbour_tx[2 * n + 1] || fext_below != cached_fext_move[2 * n]
        || fext_above != cached_fext_move[2 * n + 1]) begin
      xtalk_used[n] = 0;
      for (int a = 0; a < AGGRESSORS; a++) begin
        slot = aggressor_slot(e, l, a);
        if (slot < 0 || (a == 0 && below < 0) || (a == 1 && above < 0)) continue;
        for (int i = 0; i < XTALK_CURSORS; i++) begin
          at = (n * AGGRESSORS + a) * XTALK_CURSORS + i;
          time_ps = xtalk_time(e, l, a, i - XTALK_PRE, skew);
          xtalk_cursor[at] = pulse_xtalk(a, time_ps) / 2.0;
          xtalk_slope[at] = (pulse_xtalk(a, time_ps + grid_ps) - pulse_xtalk(a, time_ps - grid_ps)) / (4.0 * grid_ps);
          if (!(xtalk_cursor[at] > XTALK_FLOOR_MV || xtalk_cursor[at] < -XTALK_FLOOR_MV
                || xtalk_slope[at] * 4.0 * jitter_ps > XTALK_FLOOR_MV || xtalk_slope[at] * 4.0 * jitter_ps < -XTALK_FLOOR_MV)) begin
            xtalk_cursor[at] = 0.0;
            xtalk_slope[at] = 0.0;
          end
        end
        for (int q = 0; q < XTALK_CHUNKS; q++) begin
          if (chunk_significant(XTALK, n * AGGRESSORS + a, q)) begin
            fill_chunk(XTALK, n * AGGRESSORS + a, q);
            u = n * AGGRESSORS * XTALK_CHUNKS + xtalk_used[n];
            xtalk_list[u] = (n * AGGRESSORS + a) * XTALK_CHUNKS + q;
            xtalk_slot[u] = slot;
            xtalk_offset[u] = XTALK_PRE - (a < 2 ? 0 : FLIGHT_BITS) - CHUNK * q;
            xtalk_first[u] = (n * AGGRESSORS + a) * XTALK_CURSORS + CHUNK * q;
            xtalk_count[u] = XTALK_CURSORS - CHUNK * q < CHUNK ? XTALK_CURSORS - CHUNK * q : CHUNK;
            xtalk_used[n]++;
          end
        end
      end
      cached_xtalk_rx[n] = rx;
      cached_xtalk_skew[n] = skew;
      cached_neighbour_tx[2 * n] = below;
      cached_neighbour_tx[2 * n + 1] = above;
      cached_fext_move[2 * n] = fext_below;
      cached_fext_move[2 * n + 1] = fext_above;
    end
  endfunction

  // BIT HISTORY
  function integer own_symbol(input integer n, input integer k);
    if (k < 0) return 0;
    return symbol[n * HISTORY + (k & (HISTORY - 1))];
  endfunction

  function integer held_bit(input integer n, input integer k);
    if (k < 0) return 0;
    return held[n * HISTORY + (k & (HISTORY - 1))];
  endfunction

  function void capture(input integer e);
    integer n, k;
    logic [15:0] word;
    logic idle;
    for (int l = 0; l < LANES; l++) begin
      n = e * LANES + l;
      word = e == 0 ? tx_word_a[l] : tx_word_b[l];
      idle = e == 0 ? idle_a[l] : idle_b[l];
      if (idle === 1'bx || idle === 1'bz) begin
        if (idle_known[n]) fail($sformatf("end %0d lane %0d: idle is unknown", e, l));
        idle = 1'b1;
      end
      else idle_known[n] = 1;
      if (!idle && (^word === 1'bx || codes_unknown(e, l)))
        fail($sformatf("end %0d lane %0d: the driver sends with an unknown word or code", e, l));
      for (int i = 0; i < 16; i++) begin
        k = 16 * words[e] + i;
        if (!idle) begin
          last_bit[n] = word[i] ? 1 : -1;
          last_active[n] = k;
          run[n]++;
        end
        else run[n] = 0;
        pattern[n * HISTORY + (k & (HISTORY - 1))] =
          ((pattern[n * HISTORY + ((k - 1) & (HISTORY - 1))] << 1) | (!idle && word[i])) & (PATTERNS - 1);
        full[n * HISTORY + (k & (HISTORY - 1))] = run[n] >= CHUNK;
        symbol[n * HISTORY + (k & (HISTORY - 1))] = idle ? 0 : (word[i] ? 1 : -1);
        held[n * HISTORY + (k & (HISTORY - 1))] = last_bit[n];
      end
    end
    words[e]++;
  endfunction

  // SLICER INPUT
  // sum_p - sum_n in mV at lane l of end e for our bits first .. first + count - 1, into input_buffer,
  // at the cursors of the last refresh; random adds jitter to each sampling instant.
  function void sample_inputs(input integer e, input integer l, input integer first, input integer count, input bit random);
    integer n, far, base, far_base, at, q, position, balance, tap, k, far_bit, s, slot, history, step;
    int unsigned state;
    real jitter, y, own_level, tap_step;
    n = e * LANES + l;
    far = (1 - e) * LANES + l;
    base = n * HISTORY;
    far_base = far * HISTORY;
    state = jitter_state[n];
    balance = code_balance(e, l);
    tap = code_tap(e, l);
    own_level = echo_mid_mv[balance] + tap_mid_mv[tap + TAP_MAX];
    tap_step = tap_mv[tap + TAP_MAX];
    for (int i = 0; i < count; i++) begin
      k = first + i;
      state = state * 32'd1664525 + 32'd1013904223;
      jitter = random ? jitter_scale * jitter_ps * gauss_table[state >> 20] : 0.0;
      y = idle_level_mv;

      // far signal
      far_bit = k - FLIGHT_BITS;
      if (!no_eye[n] && far_bit - FAR_POST <= last_active[far] && far_bit + FAR_PRE >= 0) begin
        for (int u = 0; u < far_used[n]; u++) begin
          q = far_list[n * FAR_CHUNKS + u];
          position = far_bit + FAR_PRE - CHUNK * q;
          if (position >= CHUNK - 1 && full[far_base + (position & (HISTORY - 1))]) begin
            at = (n * FAR_CHUNKS + q) * PATTERNS + pattern[far_base + (position & (HISTORY - 1))];
            y += far_table[at] + far_slope_table[at] * jitter;
          end
          else
            for (int t = 0; t < CHUNK; t++)
              if (position - t >= 0 && CHUNK * q + t < FAR_CURSORS) begin
                s = symbol[far_base + ((position - t) & (HISTORY - 1))];
                at = n * FAR_CURSORS + CHUNK * q + t;
                if (s != 0) y += s * (far_cursor[at] + far_slope[at] * jitter);
              end
        end
        if (far_bit >= 0 && symbol[far_base + (far_bit & (HISTORY - 1))] != 0) y += far_mid_mv;
      end

      // own signal and the tap
      if (k - ECHO_POST <= last_active[n] && k + ECHO_PRE >= 0) begin
        for (int u = 0; u < echo_used[n]; u++) begin
          q = echo_list[n * ECHO_CHUNKS + u];
          position = k + ECHO_PRE - CHUNK * q;
          if (position >= CHUNK - 1 && full[base + (position & (HISTORY - 1))]) begin
            at = (n * ECHO_CHUNKS + q) * PATTERNS + pattern[base + (position & (HISTORY - 1))];
            y += echo_table[at] + echo_slope_table[at] * jitter;
          end
          else
            for (int t = 0; t < CHUNK; t++)
              if (position - t >= 0 && CHUNK * q + t < ECHO_CURSORS) begin
                s = symbol[base + ((position - t) & (HISTORY - 1))];
                at = n * ECHO_CURSORS + CHUNK * q + t;
                if (s != 0) y += s * (echo_cursor[at] + echo_slope[at] * jitter);
              end
        end
        if (k >= 1 && symbol[base + (k & (HISTORY - 1))] != 0) begin
          y += own_level - tap_step * held[base + ((k - 1) & (HISTORY - 1))];
          // tap_data follows d XOR sign
          for (int o = 0; o < TAP_EDGES && k - o - 1 >= 0; o++) begin
            step = held[base + ((k - o) & (HISTORY - 1))] - held[base + ((k - o - 1) & (HISTORY - 1))];
            if (step != 0) begin
              at = (n * TAP_EDGES + o) * 2 + ((step > 0) != (tap < 0));
              y += tap_edge_mv[at] + tap_edge_slope[at] * jitter;
            end
          end
        end
      end

      // crosstalk from the neighbours
      for (int u = n * AGGRESSORS * XTALK_CHUNKS; u < n * AGGRESSORS * XTALK_CHUNKS + xtalk_used[n]; u++) begin
        position = k + xtalk_offset[u];
        slot = xtalk_slot[u];
        // an aggressor idle over the whole chunk adds nothing
        if (position >= 0 && position - (CHUNK - 1) <= last_active[slot]) begin
          history = slot * HISTORY;
          if (position >= CHUNK - 1 && full[history + (position & (HISTORY - 1))]) begin
            at = xtalk_list[u] * PATTERNS + pattern[history + (position & (HISTORY - 1))];
            y += xtalk_table[at] + xtalk_slope_table[at] * jitter;
          end
          else
            for (int t = 0; t < xtalk_count[u]; t++)
              if (position - t >= 0) begin
                s = symbol[history + ((position - t) & (HISTORY - 1))];
                at = xtalk_first[u] + t;
                if (s != 0) y += s * (xtalk_cursor[at] + xtalk_slope[at] * jitter);
              end
        end
      end
      input_buffer[n * BUFFER + i] = y;
    end
    jitter_state[n] = state;
  endfunction

  function integer slicer_of(input integer n, input integer k);
    return (k + parity[n]) & 1;
  endfunction

  function real slicer_offset_mv(input integer e, input integer l, input integer slicer);
    integer n;
    n = e * LANES + l;
    return slicer_raw_mv[slicer] + slicer_trim_mv[slicer] * (code_trim(e, l, slicer) - 32) + offset_knob_mv[2 * n + slicer];
  endfunction

  // CODES WHILE BOTH ENDS SEND
  // With the far end sending, a slicer's sign carries no error information, so the logic freezes its
  // codes, and none of them may sit at a rail.
  function bit both_sending(input integer e, input integer l, input integer first);
    integer n, far;
    n = e * LANES + l;
    far = (1 - e) * LANES + l;
    return first - 16 > 0 && first >= 0 && full[n * HISTORY + ((first + 15) & (HISTORY - 1))]
           && full[n * HISTORY + ((first + 7) & (HISTORY - 1))]
           && full[far * HISTORY + ((first - FLIGHT_BITS + 15) & (HISTORY - 1))]
           && full[far * HISTORY + ((first - FLIGHT_BITS + 7) & (HISTORY - 1))];
  endfunction

  function void check_link_codes(input integer e, input integer l);
    integer n, tap;
    longint codes;
    logic [4:0] up, down;
    n = e * LANES + l;
    tap = code_tap(e, l);
    up = e == 0 ? pu_a[l] : pu_b[l];
    down = e == 0 ? pd_a[l] : pd_b[l];
    codes = {29'd0, 7'(code_balance(e, l)), 6'(tap), 6'(code_trim(e, l, 0)), 6'(code_trim(e, l, 1)), up, down};
    if (linked_codes[n] >= 0 && codes != linked_codes[n])
      fail($sformatf("end %0d lane %0d: codes move while both ends send", e, l));
    if (codes != linked_codes[n]
        && (code_balance(e, l) == 0 || code_balance(e, l) == BALANCE_CODES - 1 || tap == 31 || tap == -31 || up == 0 || up == 31
            || down == 0 || down == 31 || code_trim(e, l, 0) == 0 || code_trim(e, l, 0) == 63
            || code_trim(e, l, 1) == 0 || code_trim(e, l, 1) == 63))
      fail($sformatf("end %0d lane %0d: a code sits at its rail while both ends send", e, l));
    linked_codes[n] = codes;
  endfunction

  // RECEIVED WORDS
  function logic [15:0] decisions(input integer e, input integer l);
    integer n, first, slicer;
    int unsigned state;
    real offset [0:1];
    real y;
    logic [15:0] bits;
    n = e * LANES + l;
    first = 16 * (words[e] - PIPELINE_WORDS) - latency[n];

    // Before the logic leaves reset its codes are unknown, and the slicers are taken to read zeros.
    if (codes_unknown(e, l)) return 16'h0;

    // with both drivers idle over the whole span the input is the idle level
    if (first - ECHO_POST > last_active[n] && first - FLIGHT_BITS - FAR_POST > last_active[(1 - e) * LANES + l])
      for (int i = 0; i < 16; i++) input_buffer[n * BUFFER + i] = idle_level_mv;
    else begin
      refresh_cursors(e, l, skew_ps);
      sample_inputs(e, l, first, 16, 1);
      // A reset or a lost link idles a driver and moves its codes at once, so the check also wants both
      // drivers sending now, not only over the words being sampled.
      if (both_sending(e, l, first) && !idle_a[l] && !idle_b[l]) check_link_codes(e, l);
      else linked_codes[n] = -1;
    end
    offset[0] = slicer_offset_mv(e, l, 0);
    offset[1] = slicer_offset_mv(e, l, 1);
    state = noise_state[n];
    for (int i = 0; i < 16; i++) begin
      y = input_buffer[n * BUFFER + i];
      if (y > peak_input_mv) peak_input_mv = y;
      if (-y > peak_input_mv) peak_input_mv = -y;
      slicer = slicer_of(n, first + i);
      state = state * 32'd1664525 + 32'd1013904223;
      bits[i] = y + offset[slicer] + noise_scale * noise_mv * gauss_table[state >> 20] > 0.0;
    end
    noise_state[n] = state;
    if (peak_input_mv > SLICER_LIMIT_MV) fail($sformatf("end %0d lane %0d: %0.1f mV at the slicer input", e, l, peak_input_mv));
    samples_taken += 16;
    return bits;
  endfunction

  // CALIBRATION COMPARATOR
  // The pull-up leg works against the ZQ resistor to vss; the pull-down leg against the pull-up leg.
  function real calibration_node(input integer e, input integer l);
    integer n, up, down;
    logic select;
    n = e * LANES + l;
    up = e == 0 ? pu_a[l] : pu_b[l];
    down = e == 0 ? pd_a[l] : pd_b[l];
    select = e == 0 ? cal_select_pd_a[l] : cal_select_pd_b[l];
    if (select) return vdd * cal_pd_ohm[down] / (cal_pu_ohm[up] + cal_pd_ohm[down]);
    if (zq_state[n] == 1) return vdd;
    if (zq_state[n] == 2) return 0.0;
    return vdd * zq_ohm / (zq_ohm + cal_pu_ohm[up]);
  endfunction

  task automatic compare(input integer e);
    integer n;
    int unsigned state;
    real noise;
    logic [10:0] legs;
    for (int l = 0; l < LANES; l++) begin
      n = e * LANES + l;
      legs = e == 0 ? {pu_a[l], pd_a[l], cal_select_pd_a[l]} : {pu_b[l], pd_b[l], cal_select_pd_b[l]};
      if (!loaded || ^legs === 1'bx)
        compare_out[n] <= 1'b0;
      else begin
        state = compare_seed[n] * 32'd1664525 + 32'd1013904223;
        noise = 1.0e-3 * noise_scale * noise_mv * gauss_table[state >> 20];
        compare_seed[n] = state;
        compare_out[n] <= calibration_node(e, l) + noise > vdd / 2.0;
      end
    end
  endtask

  // CLOCKS
  logic forwarded_from_a, forwarded_from_b;
  assign #(FORWARD_PS) forwarded_from_a = clk_a;
  assign #(FORWARD_PS) forwarded_from_b = clk_b;

  always @(posedge clk_a) begin
    capture(0);
    compare(0);
  end

  always @(posedge clk_b) begin
    capture(1);
    compare(1);
  end

  for (genvar l = 0; l < LANES; l++) begin : lane
    assign rx_word_clock_a[l] = forwarded_from_b & !clock_stopped[l];
    assign rx_word_clock_b[l] = forwarded_from_a & !clock_stopped[LANES + l];
    assign rx_word_a[l] = received[l];
    assign rx_word_b[l] = received[LANES + l];
    assign cal_compare_a[l] = compare_out[l];
    assign cal_compare_b[l] = compare_out[LANES + l];
  end

  // The lanes of an end share the far end's forwarded clock, so one process delivers them all, a
  // picosecond after the edge.
  logic [15:0] delivered [0:SLOTS-1];

  task automatic deliver(input integer e);
    integer n;
    for (int l = 0; l < LANES; l++) begin
      n = e * LANES + l;
      if (loaded && !clock_stopped[n]) delivered[n] = decisions(e, l);
    end
    #1;
    for (int l = 0; l < LANES; l++) begin
      n = e * LANES + l;
      if (loaded && !clock_stopped[n]) received[n] = delivered[n];
    end
  endtask

  always @(posedge forwarded_from_b) deliver(0);
  always @(posedge forwarded_from_a) deliver(1);

  // STATISTICAL EYE
  // The ISI of every far cursor and of the echo left after the tap is a discrete distribution on a fine
  // voltage grid, for each of 15 sampling instants one sigma of jitter apart. Their weighted sum
  // around the main cursor gives the level of a sent one (and of a sent zero), noise is added analytically,
  // and the 1e-12 contour is found by bisection.
  localparam int EYE_BINS = 401;
  localparam int EYE_CENTRE = (EYE_BINS - 1) / 2;
  localparam int LEVEL_BINS = 5 * EYE_BINS;
  localparam int LEVEL_CENTRE = (LEVEL_BINS - 1) / 2;
  localparam int JITTER_POINTS = 15;
  localparam int EYE_CURSORS = FAR_CURSORS + ECHO_CURSORS + AGGRESSORS * XTALK_CURSORS + TAP_EDGES;
  localparam real TARGET_BER = 1.0e-12;
  real eye_pmf [0:EYE_BINS-1];
  real eye_next [0:EYE_BINS-1];
  real level_pmf [0:2*LEVEL_BINS-1];              // ones, then zeros
  real eye_main [0:JITTER_POINTS-1];
  real eye_weight [0:JITTER_POINTS-1];
  real eye_isi [0:JITTER_POINTS*EYE_CURSORS-1];
  integer eye_low, eye_high;
  integer level_low [0:1];
  integer level_high [0:1];
  real eye_bin_mv, eye_sigma_mv, eye_main_mid;
  integer eye_outside;

  // P(N(0, 1) > x), from the Chebyshev fit of erfc (fractional error below 1.2e-7)
  function real upper_tail(input real x);
    real z, t, value;
    z = (x < 0.0 ? -x : x) / 1.4142135623730951;
    t = 1.0 / (1.0 + 0.5 * z);
    value = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806
            + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0.0 ? 0.5 * value : 1.0 - 0.5 * value;
  endfunction

  // far main cursor and the ISI cursors at one sampling instant, all for a +-1 symbol
  function void eye_cursors(input integer e, input integer l, input real skew, input integer point);
    integer n, rx, tx, balance, tap, m, at, magnitude;
    real delay, echo_time, cursor, up, down;
    n = e * LANES + l;
    rx = code_rx(e, l);
    tx = code_tx(e, l);
    balance = code_balance(e, l);
    tap = code_tap(e, l);
    delay = skew + (point - (JITTER_POINTS - 1) / 2) * jitter_ps * jitter_scale;
    eye_main[point] = no_eye[n] ? 0.0 : pulse_far(sample_ps[rx] + delay + far_offset_ps(e, l)) / 2.0;
    at = point * EYE_CURSORS;
    for (int i = 0; i < FAR_CURSORS; i++) begin
      m = i - FAR_PRE;
      eye_isi[at + i] = m == 0 || no_eye[n] ? 0.0 : pulse_far(sample_ps[rx] + delay + far_offset_ps(e, l) + m * ui_ps) / 2.0;
    end
    echo_time = echo_phase(e, rx, tx, delay);
    for (int i = 0; i < ECHO_CURSORS; i++) begin
      m = i - ECHO_PRE;
      cursor = pulse_echo(balance, echo_time + m * ui_ps) / 2.0;
      if (m == 1) cursor = (tap_need_on[n] ? tap_need_mv[n] : cursor) - tap_mv[tap + TAP_MAX];
      eye_isi[at + FAR_CURSORS + i] = cursor;
    end
    for (int a = 0; a < AGGRESSORS; a++)
      for (int i = 0; i < XTALK_CURSORS; i++)
        eye_isi[at + FAR_CURSORS + ECHO_CURSORS + a * XTALK_CURSORS + i] = aggressor_slot(e, l, a) < 0 ? 0.0 :
          pulse_xtalk(a, margin_xtalk_time(e, l, a, i - XTALK_PRE, delay)) / 2.0;
    // The tap transient of edge o is (d(k-o) - d(k-o-1)) (up - down) / 4 + |d(k-o) - d(k-o-1)| (up + down) / 4.
    // Its odd part joins the echo cursors o and o + 1, and its even part counts as one more +-1 cursor.
    magnitude = tap < 0 ? -tap : tap;
    for (int o = 0; o < TAP_EDGES; o++) begin
      up = tap_edge(tap >= 0, magnitude, tap_time(e, rx, tx, delay, o), o > 0);
      down = tap_edge(tap < 0, magnitude, tap_time(e, rx, tx, delay, o), o > 0);
      if (o + ECHO_PRE < ECHO_CURSORS) eye_isi[at + FAR_CURSORS + o + ECHO_PRE] += (up - down) / 4.0;
      if (o + 1 + ECHO_PRE < ECHO_CURSORS) eye_isi[at + FAR_CURSORS + o + 1 + ECHO_PRE] -= (up - down) / 4.0;
      eye_isi[at + FAR_CURSORS + ECHO_CURSORS + AGGRESSORS * XTALK_CURSORS + o] = (up + down) / 4.0;
    end
  endfunction

  function void eye_distribution(input integer point);
    integer shift;
    real cursor;
    for (int i = 0; i < EYE_BINS; i++) eye_pmf[i] = 0.0;
    eye_pmf[EYE_CENTRE] = 1.0;
    eye_low = EYE_CENTRE;
    eye_high = EYE_CENTRE;
    for (int c = 0; c < EYE_CURSORS; c++) begin
      cursor = eye_isi[point * EYE_CURSORS + c];
      shift = $rtoi((cursor < 0.0 ? -cursor : cursor) / eye_bin_mv + 0.5);
      if (shift == 0) continue;
      for (int i = eye_low - shift; i <= eye_high + shift; i++) begin
        eye_next[i] = 0.0;
        if (i - shift >= eye_low && i - shift <= eye_high) eye_next[i] += 0.5 * eye_pmf[i - shift];
        if (i + shift >= eye_low && i + shift <= eye_high) eye_next[i] += 0.5 * eye_pmf[i + shift];
      end
      eye_low -= shift;
      eye_high += shift;
      for (int i = eye_low; i <= eye_high; i++) eye_pmf[i] = eye_next[i];
    end
  endfunction

  // Adds one sampling instant's distribution around its main cursor, for ones (side 0) and zeros (side 1).
  function void eye_accumulate(input integer point);
    integer shift, at;
    for (int side = 0; side < 2; side++) begin
      shift = $rtoi($floor((side == 0 ? 1.0 : -1.0) * (eye_main[point] - eye_main_mid) / eye_bin_mv + 0.5));
      for (int i = eye_low; i <= eye_high; i++) begin
        at = LEVEL_CENTRE + i - EYE_CENTRE + shift;
        if (at < 0 || at >= LEVEL_BINS) eye_outside++;
        else begin
          level_pmf[side * LEVEL_BINS + at] += eye_weight[point] * eye_pmf[i];
          if (at < level_low[side]) level_low[side] = at;
          if (at > level_high[side]) level_high[side] = at;
        end
      end
    end
  endfunction

  // probability that a sent one lands below v (side 0), or a sent zero above v (side 1)
  function real eye_error(input integer side, input real v);
    real total, level, z, p;
    total = 0.0;
    for (int i = level_low[side]; i <= level_high[side]; i++) begin
      p = level_pmf[side * LEVEL_BINS + i];
      if (p < 1.0e-30) continue;
      level = (side == 0 ? eye_main_mid : -eye_main_mid) + (i - LEVEL_CENTRE) * eye_bin_mv;
      z = (side == 0 ? level - v : v - level) / eye_sigma_mv;
      if (z > 12.0) continue;
      total += p * upper_tail(z);
    end
    return total;
  endfunction

  function real eye_contour(input integer side);
    real low, high, middle;
    low = -SLICER_LIMIT_MV;
    high = SLICER_LIMIT_MV;
    for (int step = 0; step < 34; step++) begin
      middle = (low + high) / 2.0;
      // the error of the ones grows with v, that of the zeros falls
      if ((eye_error(side, middle) > TARGET_BER) == (side == 0)) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // Vertical margin at the 1e-12 contour from the decision threshold, worst of both slicers, at one skew.
  // An offset only shifts both contours, so they are found once without it.
  // Lanes with the same codes, knobs and neighbours share a margin, so recent results are kept.
  localparam int MARGIN_CACHE = 32;
  string margin_keys [0:MARGIN_CACHE-1];
  real margin_values [0:MARGIN_CACHE-1];
  integer margin_next = 0;

  function string margin_key(input integer e, input integer l, input real skew);
    integer n;
    n = e * LANES + l;
    return $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %f %f %f %f %f %f %f", code_rx(e, l),
                     code_tx(e, l), code_balance(e, l), code_tap(e, l), code_trim(e, l, 0), code_trim(e, l, 1),
                     l > 0 ? code_tx(e, l - 1) : -1, l < LANES - 1 ? code_tx(e, l + 1) : -1, aggressor_slot(e, l, 2) >= 0,
                     aggressor_slot(e, l, 3) >= 0, no_eye[n], tap_need_on[n], e, tap_need_mv[n], offset_knob_mv[2 * n],
                     offset_knob_mv[2 * n + 1], skew, noise_scale, jitter_scale, far_offset_ps(e, l));
  endfunction

  function real margin_mv(input integer e, input integer l, input real skew);
    string key;
    real value;
    key = margin_key(e, l, skew);
    for (int i = 0; i < MARGIN_CACHE; i++)
      if (margin_keys[i] == key) return margin_values[i];
    value = statistical_margin_mv(e, l, skew);
    margin_keys[margin_next] = key;
    margin_values[margin_next] = value;
    margin_next = (margin_next + 1) % MARGIN_CACHE;
    return value;
  endfunction

  function real statistical_margin_mv(input integer e, input integer l, input real skew);
    integer n, balance, tap;
    real spread, sum, total, base_offset, offset, worst, ones, zeros, move;
    n = e * LANES + l;
    balance = code_balance(e, l);
    tap = code_tap(e, l);
    spread = 0.0;
    total = 0.0;
    for (int j = 0; j < JITTER_POINTS; j++) begin
      eye_cursors(e, l, skew, j);
      eye_weight[j] = jitter_ps * jitter_scale > 0.0 || j == (JITTER_POINTS - 1) / 2 ?
                      $exp(-0.5 * (j - (JITTER_POINTS - 1) / 2) ** 2) : 0.0;
      total += eye_weight[j];
      sum = 0.0;
      for (int c = 0; c < EYE_CURSORS; c++)
        sum += eye_isi[j * EYE_CURSORS + c] < 0.0 ? -eye_isi[j * EYE_CURSORS + c] : eye_isi[j * EYE_CURSORS + c];
      if (sum > spread) spread = sum;
    end
    // the grid holds the ISI's whole spread, and the level grid also the main cursor's move under jitter
    eye_main_mid = eye_main[(JITTER_POINTS - 1) / 2];
    move = 0.0;
    for (int j = 0; j < JITTER_POINTS; j++)
      if (eye_weight[j] > 0.0 && (eye_main[j] - eye_main_mid) * (eye_main[j] - eye_main_mid) > move * move)
        move = eye_main[j] > eye_main_mid ? eye_main[j] - eye_main_mid : eye_main_mid - eye_main[j];
    eye_bin_mv = spread / (EYE_CENTRE - EYE_CURSORS / 2 - 2);
    if ((spread + move) / (LEVEL_CENTRE - EYE_CURSORS / 2 - 2) > eye_bin_mv)
      eye_bin_mv = (spread + move) / (LEVEL_CENTRE - EYE_CURSORS / 2 - 2);
    if (eye_bin_mv < 1.0e-3) eye_bin_mv = 1.0e-3;
    eye_outside = 0;
    eye_sigma_mv = noise_mv * noise_scale > 1.0e-3 ? noise_mv * noise_scale : 1.0e-3;
    for (int i = 0; i < 2 * LEVEL_BINS; i++) level_pmf[i] = 0.0;
    for (int side = 0; side < 2; side++) begin
      level_low[side] = LEVEL_BINS;
      level_high[side] = -1;
    end
    for (int j = 0; j < JITTER_POINTS; j++) begin
      eye_weight[j] /= total;
      if (eye_weight[j] == 0.0) continue;
      eye_distribution(j);
      eye_accumulate(j);
    end
    if (eye_outside > 0) fail("statistical eye: a level fell outside its grid");
    ones = eye_contour(0);
    zeros = eye_contour(1);
    base_offset = idle_level_mv + (no_eye[n] ? 0.0 : far_mid_mv) + echo_mid_mv[balance] + tap_mid_mv[tap + TAP_MAX];
    worst = SLICER_LIMIT_MV;
    for (int slicer = 0; slicer < 2; slicer++) begin
      offset = base_offset + slicer_offset_mv(e, l, slicer);
      if (ones + offset < worst) worst = ones + offset;
      if (-(zeros + offset) < worst) worst = -(zeros + offset);
    end
    return worst;
  endfunction

  // TEST KNOBS
  function integer slot(input integer e, input integer l);
    if (e < 0 || e >= ENDS || l < 0 || l >= LANES) begin
      fail($sformatf("knob on end %0d lane %0d, which does not exist", e, l));
      return 0;
    end
    return e * LANES + l;
  endfunction

  task automatic set_zq(input integer e, input integer l, input integer state);
    if (state < 0 || state > 2) fail($sformatf("ZQ state %0d", state));
    zq_state[slot(e, l)] = state;
  endtask

  task automatic set_offset_mv(input integer e, input integer l, input integer slicer, input real mv);
    if (slicer < 0 || slicer > 1) fail($sformatf("slicer %0d", slicer));
    offset_knob_mv[2 * slot(e, l) + slicer] = mv;
  endtask

  task automatic set_tap_need_mv(input integer e, input integer l, input real mv);
    tap_need_mv[slot(e, l)] = mv;
    tap_need_on[slot(e, l)] = 1;
  endtask

  task automatic clear_tap_need(input integer e, input integer l);
    tap_need_on[slot(e, l)] = 0;
  endtask

  task automatic stop_clock(input integer e, input integer l, input bit stopped);
    clock_stopped[slot(e, l)] = stopped;
  endtask

  task automatic set_latency(input integer e, input integer l, input integer bits, input integer odd);
    if (bits < 0 || bits > 31 || odd < 0 || odd > 1) fail($sformatf("latency %0d bits, parity %0d", bits, odd));
    latency[slot(e, l)] = bits;
    parity[slot(e, l)] = odd;
  endtask

  task automatic set_no_eye(input integer e, input integer l, input bit on);
    no_eye[slot(e, l)] = on;
  endtask

  task automatic set_seed(input integer e, input integer l, input integer seed);
    noise_state[slot(e, l)] = seed;
    jitter_state[slot(e, l)] = seed ^ 32'h5a5a_1234;
    compare_seed[slot(e, l)] = seed ^ 32'h0f0f_7777;
  endtask

  task automatic set_noise(input real noise, input real jitter);
    noise_scale = noise;
    jitter_scale = jitter;
  endtask

  task automatic set_skew_ps(input real skew);
    skew_ps = skew;
  endtask

  // START-UP
  initial begin
    integer seed;
    seed = 32'h2d1f;
    words[0] = 0;
    words[1] = 0;
    for (int n = 0; n < SLOTS; n++) begin
      zq_state[n] = 0;
      offset_knob_mv[2 * n] = 0.0;
      offset_knob_mv[2 * n + 1] = 0.0;
      tap_need_on[n] = 0;
      tap_need_mv[n] = 0.0;
      clock_stopped[n] = 0;
      no_eye[n] = 0;
      latency[n] = {$random(seed)} % 32;
      parity[n] = {$random(seed)} % 2;
      noise_state[n] = 1000 + 17 * n;
      jitter_state[n] = 5000 + 29 * n;
      run[n] = 0;
      compare_seed[n] = 9000 + 31 * n;
      last_bit[n] = -1;
      last_active[n] = -1000;
      idle_known[n] = 0;
      linked_codes[n] = -1;
      received[n] = 16'h0;
      compare_out[n] = 1'b0;
      cached_far_rx[n] = -1;
      cached_far_skew[n] = 0.0;
      cached_far_offset[n] = 0.0;
      cached_rx[n] = -1;
      cached_tx[n] = -1;
      cached_balance[n] = -1;
      cached_skew[n] = 0.0;
      cached_need[n] = 0;
      cached_xtalk_rx[n] = -1;
      cached_xtalk_skew[n] = 0.0;
      cached_neighbour_tx[2 * n] = -2;
      cached_neighbour_tx[2 * n + 1] = -2;
      cached_fext_move[2 * n] = 0.0;
      cached_fext_move[2 * n + 1] = 0.0;
      cached_tap_rx[n] = -1;
      cached_tap_tx[n] = -1;
      cached_tap_code[n] = -TAP_MAX - 1;
      cached_tap_skew[n] = 0.0;
      far_used[n] = 0;
      echo_used[n] = 0;
      xtalk_used[n] = 0;
    end
    for (int i = 0; i < SLOTS * HISTORY; i++) begin
      symbol[i] = 0;
      held[i] = -1;
      pattern[i] = 0;
      full[i] = 0;
    end
    for (int p = 1; p < PATTERNS; p++)
      for (int t = CHUNK - 1; t >= 0; t--)
        if ((p >> t) & 1) lowest_bit[p] = t;
    for (int i = 0; i < GAUSS_POINTS; i++) gauss_table[i] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    load_params();
    if ($test$plusargs("far_clock_source")) far_clock_source = 1'b1;
    if ($value$plusargs("source_phase_ps=%f", source_phase_ps) && !far_clock_source)
      $fatal(1, "source_phase_ps needs far_clock_source");
    if ($value$plusargs("far_pad_ps=%f", far_pad_ps) && !far_clock_source)
      $fatal(1, "far_pad_ps needs far_clock_source");
  end

endmodule
