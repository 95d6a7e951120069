// Real-number model of the PUNDEL converter. The front end turns VIN into the
// varactor biases VC and VCN through its measured static transfer, a dead
// time and a first-order lag, both of which follow each bias. Every rising CLK
// launches a signal edge that runs through N_S units, each as slow as VC and
// VCN make it at that moment, while the reference taps come at fixed times
// after the launch; 31 latches sample the held SIG at their taps and the
// encoder RTL turns their bits into D. Every parameter comes from block runs
// of the transistors at one corner, read from the file named by
// +pundel_params.

`timescale 1ns / 1ps

module pundel_model (
    input  logic        CLK,
    input  logic        RNG,
    input  logic        RST_N,
    input  real         VIN,
    output logic [4:0]  D,
    output logic        DCLK,
    output logic        CAPCLK,
    output logic [30:0] T
);

  localparam int TAPS = 31;
  localparam int SLOTS = 16;            // conversions and SIG events kept
  localparam int POINTS = 4096;         // room for every table

  // parameters, times in ns
  real step;                            // integration step
  real launch_delay;                    // CLK pin to LAUNCH
  real tap_time[TAPS];                  // latch clocks after LAUNCH, reference biases at zero input
  real clear_time;                      // CLR after LAUNCH
  real capture_time;                    // rising CAPCLK after LAUNCH
  real output_time;                     // falling DCLK after LAUNCH
  real sig_set;                         // SIG at the latch inputs after SEND
  real sig_clear;                       // SIG falling after CLR
  real send_offset;                     // SEND after LAUNCH less the units' delay
  real spacing;                         // unit delay at the zero-input biases (t0)
  real units;                           // N_S
  real latch_offset;                    // a latch samples SIG this long after its clock
  real vcref_level[2], vcnref_level[2]; // index 1 for +-50 mV (RNG high), 0 for +-200 mV

  // tables on uniform grids: first x, x step, count, start in table_value
  typedef enum int {VC200, VCN200, VC50, VCN50, TAU_VC, TAU_VCN, DEAD_VC, DEAD_VCN, ALPHA, BETA, TABLES} table_t;
  string table_name[TABLES] = '{"VC200", "VCN200", "VC50", "VCN50", "TAU_VC", "TAU_VCN", "DEAD_VC", "DEAD_VCN", "ALPHA", "BETA"};
  real table_first[TABLES], table_step[TABLES];
  int  table_count[TABLES], table_start[TABLES];
  real table_value[POINTS];

  function real lookup(input table_t which, input real x);
    real position;
    int  index;
    position = (x - table_first[which]) / table_step[which];
    if (position <= 0.0) return table_value[table_start[which]];
    if (position >= table_count[which] - 1) return table_value[table_start[which] + table_count[which] - 1];
    index = $rtoi(position);
    return table_value[table_start[which] + index]
         + (position - index) * (table_value[table_start[which] + index + 1] - table_value[table_start[which] + index]);
  endfunction

  // parameter file
  initial begin
    string path, word;
    int    file, found, count, used;
    real   value, first, spread;
    table_t which;

    if (!$value$plusargs("pundel_params=%s", path)) $fatal(1, "pundel_model: no +pundel_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pundel_model: cannot open %s", path);
    used = 0;
    for (int index = 0; index < TABLES; index++) table_count[index] = 0;
    step = 0.0;
    while ($fscanf(file, "%s", word) == 1) begin
      if (word.substr(0, 0) == "#") begin
        found = $fgets(word, file);
      end else if (word == "table") begin
        found = $fscanf(file, "%s", word);
        which = TABLES;
        for (int index = 0; index < TABLES; index++)
          if (table_name[index] == word) which = table_t'(index);
        if (which == TABLES) $fatal(1, "pundel_model: unknown table %s", word);
        found = $fscanf(file, "%f %f %d", first, spread, count);
        if (found != 3 || count < 2 || used + count > POINTS || spread <= 0.0)
          $fatal(1, "pundel_model: table %s has a bad header", word);
        table_first[which] = first;
        table_step[which] = spread;
        table_count[which] = count;
        table_start[which] = used;
        for (int index = 0; index < count; index++) begin
          if ($fscanf(file, "%f", value) != 1) $fatal(1, "pundel_model: table %s is short", word);
          table_value[used + index] = value;
        end
        used += count;
      end else if (word == "tap_time") begin
        for (int index = 0; index < TAPS; index++) begin
          if ($fscanf(file, "%f", value) != 1) $fatal(1, "pundel_model: tap_time is short");
          tap_time[index] = value;
        end
      end else begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "pundel_model: %s has no value", word);
        if (word == "step") step = value;
        else if (word == "launch_delay") launch_delay = value;
        else if (word == "clear_time") clear_time = value;
        else if (word == "capture_time") capture_time = value;
        else if (word == "output_time") output_time = value;
        else if (word == "sig_set") sig_set = value;
        else if (word == "sig_clear") sig_clear = value;
        else if (word == "send_offset") send_offset = value;
        else if (word == "spacing") spacing = value;
        else if (word == "units") units = value;
        else if (word == "latch_offset") latch_offset = value;
        else if (word == "vcref50") vcref_level[1] = value;
        else if (word == "vcnref50") vcnref_level[1] = value;
        else if (word == "vcref200") vcref_level[0] = value;
        else if (word == "vcnref200") vcnref_level[0] = value;
        else $fatal(1, "pundel_model: unknown parameter %s", word);
      end
    end
    $fclose(file);
    for (int index = 0; index < TABLES; index++)
      if (table_count[index] == 0) $fatal(1, "pundel_model: table %s is missing", table_name[index]);
    if (step <= 0.0 || spacing <= 0.0 || units <= 0.0) $fatal(1, "pundel_model: step, spacing and units must be positive");
  end

  // sampling jitter
  // Each conversion's aperture moves by a Gaussian time error (+pundel_jitter_fs,
  // seed +pundel_seed, clipped at five sigma): its signal edge starts that much
  // early or late, and its SIG edge is moved back by the same amount, so the
  // code sees the input at the jittered moment while the taps, the SIG hold
  // and the capture keep the clock's timing. Every launch is then delayed by
  // ten sigma and every aperture by five, so that an early aperture never
  // starts before its clock edge and a late one ends before its capture.
  real jitter, guard;
  int  jitter_seed;

  initial begin
    int femtoseconds;
    jitter = 0.0;
    jitter_seed = 1;
    if ($value$plusargs("pundel_jitter_fs=%d", femtoseconds)) jitter = femtoseconds * 1e-6;
    void'($value$plusargs("pundel_seed=%d", jitter_seed));
    guard = 5.0 * jitter;
  end

  function automatic real gaussian();
    real first, second;
    first = ($unsigned($random(jitter_seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(jitter_seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // front end and bias state
  real vc, vcn, vcref, vcnref;
  bit  started = 0;

  // The fold's inner nodes delay each bias before its lag sets in, so the
  // static targets pass through a delay line of HISTORY steps first.
  localparam int HISTORY = 1024;
  real history_p[HISTORY], history_n[HISTORY];
  int  steps_done = 0;

  function real delayed(input bit which, input real lag);
    real back, fraction;
    int  index;
    back = lag / step;
    if (back > HISTORY - 2) back = HISTORY - 2;
    if (back > steps_done - 1) back = steps_done - 1;
    if (back < 0.0) back = 0.0;
    index = steps_done - 1 - $rtoi(back);
    fraction = back - $rtoi(back);
    if (which)
      delayed = history_n[index % HISTORY] + fraction * (history_n[(index + HISTORY - 1) % HISTORY] - history_n[index % HISTORY]);
    else
      delayed = history_p[index % HISTORY] + fraction * (history_p[(index + HISTORY - 1) % HISTORY] - history_p[index % HISTORY]);
  endfunction

  function real unit_delay(input real gate_p, input real gate_n);
    unit_delay = spacing + lookup(ALPHA, gate_p) + lookup(BETA, gate_n);
  endfunction

  // conversions in flight, numbered from the first clock edge: aperture
  // start, LAUNCH, reference scale, aperture shift, units passed, SIG edge
  real launch_at[SLOTS], start_at[SLOTS], scale[SLOTS], shift[SLOTS], position[SLOTS], sig_at[SLOTS];
  bit  flying[SLOTS];
  int  launched = 0;                    // conversions launched
  int  oldest = 0;                      // first conversion not yet captured

  // SIG set and clear events
  real event_at[SLOTS];
  bit  event_level[SLOTS];
  int  events = 0;

  function bit sig_level(input real moment);
    real latest;
    latest = -1.0e30;
    sig_level = 1'b0;
    for (int index = 0; index < SLOTS && index < events; index++) begin
      if (event_at[index] <= moment && event_at[index] > latest) begin
        latest = event_at[index];
        sig_level = event_level[index];
      end
    end
  endfunction

  task add_event(input real moment, input bit level);
    event_at[events % SLOTS] = moment;
    event_level[events % SLOTS] = level;
    events++;
  endtask

  // fractional code of the last capture: SIG against tap 16 in tap spacings
  real arrival;

  initial begin
    T = '0;
    CAPCLK = 1'b0;
    DCLK = 1'b1;
    arrival = 0.0;
  end

  // launch: the conversion's reference timing follows the reference biases at launch
  always @(posedge CLK) begin
    int  slot;
    real now;
    now = $realtime;
    if (launched - oldest >= SLOTS) $fatal(1, "pundel_model: more than %0d conversions in flight", SLOTS);
    slot = launched % SLOTS;
    launch_at[slot] = now + launch_delay + 2.0 * guard;
    scale[slot] = unit_delay(vcref, vcnref) / spacing;
    shift[slot] = 0.0;
    if (jitter > 0.0) begin
      shift[slot] = jitter * gaussian();
      if (shift[slot] > guard) shift[slot] = guard;
      if (shift[slot] < -guard) shift[slot] = -guard;
      shift[slot] -= guard;
    end
    start_at[slot] = launch_at[slot] + shift[slot];
    position[slot] = 0.0;
    sig_at[slot] = 1.0e30;
    flying[slot] = 1'b1;
    add_event(launch_at[slot] + scale[slot] * clear_time + sig_clear, 1'b0);
    DCLK <= #(launch_at[slot] + scale[slot] * output_time - now) 1'b0;
    launched++;
  end

  // the falling launch edge brings CAPCLK down and DCLK up
  always @(negedge CLK) begin
    real ratio;
    ratio = unit_delay(vcref, vcnref) / spacing;
    CAPCLK <= #(launch_delay + 2.0 * guard + ratio * capture_time) 1'b0;
    DCLK <= #(launch_delay + 2.0 * guard + ratio * output_time) 1'b1;
  end

  // time steps
  always begin
    real now, target_p, target_n, delay, travelled, capture, tap;
    int  range, slot;
    logic [30:0] bits;
    #(step);
    now = $realtime;
    range = RNG ? 1 : 0;

    // front end: static transfer, a dead time and a lag that follow each bias
    target_p = lookup(range ? VC50 : VC200, VIN);
    target_n = lookup(range ? VCN50 : VCN200, VIN);
    if (!started) begin
      vc = target_p;
      vcn = target_n;
      vcref = vcref_level[range];
      vcnref = vcnref_level[range];
      started = 1;
    end
    history_p[steps_done % HISTORY] = target_p;
    history_n[steps_done % HISTORY] = target_n;
    steps_done++;
    target_p = delayed(0, lookup(DEAD_VC, vc));
    target_n = delayed(1, lookup(DEAD_VCN, vcn));
    vc += (target_p - vc) * (1.0 - $exp(-step / lookup(TAU_VC, vc)));
    vcn += (target_n - vcn) * (1.0 - $exp(-step / lookup(TAU_VCN, vcn)));
    vcref += (vcref_level[range] - vcref) * (1.0 - $exp(-step / lookup(TAU_VC, vcref)));
    vcnref += (vcnref_level[range] - vcnref) * (1.0 - $exp(-step / lookup(TAU_VCN, vcnref)));

    // signal edges: each unit takes the delay of the biases it meets
    delay = unit_delay(vc, vcn);
    for (int number = oldest; number < launched; number++) begin
      slot = number % SLOTS;
      if (flying[slot] && now > start_at[slot]) begin
        travelled = now - start_at[slot] < step ? now - start_at[slot] : step;
        position[slot] += travelled / delay;
        if (position[slot] >= units) begin
          sig_at[slot] = now - (position[slot] - units) * delay + send_offset + sig_set - shift[slot];
          add_event(sig_at[slot], 1'b1);
          flying[slot] = 1'b0;
        end
      end
    end

    // captures due within a step and 0.1 ns: latch bits, then the capture edge
    while (oldest < launched) begin
      slot = oldest % SLOTS;
      capture = launch_at[slot] + scale[slot] * capture_time;
      if (capture >= now + step + 0.1) break;
      for (int k = 0; k < TAPS; k++) begin
        tap = launch_at[slot] + scale[slot] * tap_time[k];
        bits[k] = !sig_level(tap + latch_offset);
      end
      arrival = (sig_at[slot] - (launch_at[slot] + scale[slot] * tap_time[TAPS / 2])) / (scale[slot] * spacing);
      T <= #(capture - now > 0.05 ? capture - now - 0.05 : 0.0) bits;
      CAPCLK <= #(capture - now > 0.0 ? capture - now : 0.0) 1'b1;
      oldest++;
    end
  end

  pundel_encoder encoder (
      .CAPCLK(CAPCLK),
      .RST_N (RST_N),
      .T     (T),
      .D     (D)
  );

endmodule
