// Trim logic with K strobes per decision against the arming model, checked search by search.
`timescale 1ns / 1ps

module auccfd_trim_harness #(
  parameter int K = 1
) (
  output int   failures,
  output int   checks,
  output logic finished
);

  localparam real LSB_FC     = 0.16;
  localparam int  DECISIONS  = 5;
  localparam int  MAX_STROBES = DECISIONS * K + 4;

  logic        strobe     = 1'b0;
  logic        trim_start = 1'b0;
  logic        quiet      = 1'b0;
  logic        extra      = 1'b0;       // arm pulses of the testbench's own
  logic        model_arm;
  logic        arm;
  logic [4:0]  thr;
  logic        done;

  real         offset_fc  = 0.0;
  real         noise_fc   = 0.0;
  int          seed       = 1;
  real         rest_fc    = 0.0;
  real         settle_ns  = 200.0;
  logic [63:0] quiet_mask = '0;         // strobe n of a search gives no arm edge
  int          extra_at   = 0;          // ns after each falling strobe edge, 0 for none

  int          model_pulses = 0;

  assign arm = model_arm | extra;

  always @(posedge model_arm) model_pulses++;

  auccfd_trim #(.K(K)) trim (
    .arm       (arm),
    .trim_start(trim_start),
    .strobe    (strobe),
    .thr       (thr),
    .done      (done)
  );

  auccfd_arm_model model (
    .strobe   (strobe),
    .thr      (thr),
    .offset_fc(offset_fc),
    .lsb_fc   (LSB_FC),
    .noise_fc (noise_fc),
    .seed     (seed),
    .rest_fc  (rest_fc),
    .settle_ns(settle_ns),
    .quiet    (quiet),
    .arm      (model_arm)
  );

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL K %0d: %s", K, what);
    end
  endtask

  // Largest code whose threshold 1 fC still exceeds, 0 when none does.
  function automatic int known_code(input real offset);
    int code = 0;
    for (int c = 0; c < 32; c++)
      if (1.0 > offset + real'(c) * LSB_FC) code = c;
    return code;
  endfunction

  function automatic real offset_for(input real code);
    return 1.0 - code * LSB_FC;
  endfunction

  // STIMULUS
  task automatic start_search(input string name);
    trim_start = 1'b1;
    #10;
    check(thr === 5'b10000 && done === 1'b0,
          $sformatf("%s: code %0d and done %b during trim_start, expected 16 and 0", name, thr, done));
    trim_start = 1'b0;
    #90;
  endtask

  task automatic extra_pulse(input int at_ns);
    #(at_ns);
    extra = 1'b1;
    #10;
    extra = 1'b0;
  endtask

  // One 500 ns strobe period, 200 ns high.
  task automatic strobe_once(input int index);
    quiet  = (index < 64) ? quiet_mask[index] : 1'b0;
    strobe = 1'b1;
    #200;
    strobe = 1'b0;
    if (extra_at > 0) begin
      extra_pulse(extra_at);
      #(290 - extra_at);
    end else begin
      #300;
    end
    quiet = 1'b0;
  endtask

  task automatic run_strobes(input int count);
    for (int n = 0; n < count; n++) strobe_once(n);
  endtask

  task automatic run_search(output int strobes);
    strobes = 0;
    while (done !== 1'b1 && strobes < MAX_STROBES) begin
      strobe_once(strobes);
      strobes++;
    end
  endtask

  // Full search, then two more strobes that must change nothing.
  task automatic expect_search(input string name, input int expected);
    int strobes;
    logic [4:0] final_code;

    start_search(name);
    run_search(strobes);
    final_code = thr;
    check(done === 1'b1 && strobes == DECISIONS * K,
          $sformatf("%s: done %b after %0d strobes, expected 1 after %0d", name, done, strobes, DECISIONS * K));
    check(final_code === 5'(expected),
          $sformatf("%s: code %0d, expected %0d", name, final_code, expected));

    quiet_mask = '0;
    run_strobes(2);
    check(thr === final_code && done === 1'b1,
          $sformatf("%s: code %0d and done %b after two more strobes, expected %0d and 1", name, thr, done, final_code));
  endtask

  // Quiet strobes of one decision: the first ones, the last ones, or the even ones
  // before the odd ones.
  function automatic logic [63:0] quiet_pattern(input int decision, input int count, input int style);
    logic [63:0] mask = '0;
    for (int j = 0; j < count; j++) begin
      int n;
      case (style)
        0:       n = j;
        1:       n = K - 1 - j;
        default: n = (j < (K + 1) / 2) ? 2 * j : 2 * (j - (K + 1) / 2) + 1;
      endcase
      mask[decision * K + n] = 1'b1;
    end
    return mask;
  endfunction

  // SEQUENCE
  initial begin
    automatic string styles[3] = '{"first", "last", "alternate"};
    int         strobes;
    int         fired;
    int         code;
    logic [4:0] held;
    bit         kept;
    bit  [31:0] answers;

    failures = 0;
    checks   = 0;
    finished = 1'b0;
    answers  = '0;
    #100;

    // OFFSET SWEEP
    // Code 0 from 33.4 codes below 1 fC to 3.6 codes above, in quarter codes set off by
    // an eighth, so that no threshold lands on the charge itself. Codes more than 6.25
    // below the answer rest fired, and their arm edge comes in the strobe's low time.
    for (int i = 0; i <= 148; i++) begin
      offset_fc = offset_for(33.375 - 0.25 * i);
      expect_search($sformatf("sweep offset %.4f fC", offset_fc), known_code(offset_fc));
      answers[known_code(offset_fc)] = 1'b1;
    end
    check(answers === '1, $sformatf("sweep: answers %b, expected every code", answers));

    // NOISE
    // With 0.05 fC rms (a third of a code) only the codes next to the 50% point can
    // decide either way, so the search must end within one code of the answer.
    noise_fc = 0.05;
    for (int i = 0; i <= 36; i++) begin
      seed      = 1000 + i;
      offset_fc = offset_for(33.5 - i);
      start_search("noise");
      run_search(strobes);
      code = int'(thr);
      check(done === 1'b1 && code >= known_code(offset_fc) - 1 && code <= known_code(offset_fc) + 1,
            $sformatf("noise offset %.4f fC seed %0d: code %0d, done %b, expected %0d within one",
                      offset_fc, seed, code, done, known_code(offset_fc)));
    end

    // The model's own noise, with the code held and its threshold on the charge.
    held      = thr;
    seed      = 77;
    offset_fc = offset_for(real'(held));
    fired     = model_pulses;
    run_strobes(200);
    fired     = model_pulses - fired;
    check(fired >= 70 && fired <= 130,
          $sformatf("model noise: %0d of 200 strobes fired with the threshold on the charge, expected 70 to 130", fired));
    check(thr === held && done === 1'b1,
          $sformatf("model noise: code %0d and done %b after 200 strobes, expected %0d and 1", thr, done, held));
    noise_fc = 0.0;

    // RESTING ARM
    // Arm settling before the strobe, and 100 ns into the strobe after the one that
    // moved the code.
    for (int i = 0; i < 2; i++) begin
      settle_ns = (i == 0) ? 20.0 : 400.0;
      for (int answer = 9; answer < 32; answer += 2) begin
        offset_fc = offset_for(real'(answer) + 0.625);
        expect_search($sformatf("arm resting %0.0f ns after the code moved, answer %0d", settle_ns, answer), answer);
      end
    end
    settle_ns = 200.0;

    // DECISION COUNT AND TIE
    // Everything fires except the quiet strobes of one decision, and no code rests
    // fired. A bit is kept when at least half of its K strobes fired.
    rest_fc   = -1000.0;
    offset_fc = offset_for(33.375);
    for (int decision = 0; decision < DECISIONS; decision++) begin
      for (int count = K / 2; count <= K / 2 + 1; count++) begin
        for (int style = 0; style < 3; style++) begin
          kept       = 2 * (K - count) >= K;
          quiet_mask = quiet_pattern(decision, count, style);
          expect_search($sformatf("bit %0d with %0d of %0d strobes quiet (%s)", 4 - decision, count, K, styles[style]),
                        kept ? 31 : 31 - (1 << (4 - decision)));
        end
      end
    end
    quiet_mask = '0;

    // NO ARM EDGE
    quiet_mask = '1;
    expect_search("no arm edge on any strobe", 0);
    quiet_mask = '0;
    rest_fc    = 0.0;

    // ARM OUTSIDE THE STROBE
    offset_fc = offset_for(-3.625);
    extra_at  = 50;
    expect_search("arm edge 50 ns after each falling strobe edge, nothing fires", 0);
    extra_at  = 250;
    expect_search("arm edge 50 ns before each rising strobe edge, nothing fires", 0);
    offset_fc = offset_for(13.625);
    extra_at  = 20;
    expect_search("arm edge 20 ns after each falling strobe edge, answer 13", 13);
    extra_at  = 0;

    offset_fc  = offset_for(-3.625);
    trim_start = 1'b1;
    extra_pulse(20);
    #10;
    trim_start = 1'b0;
    #90;
    run_search(strobes);
    check(thr === 5'd0 && done === 1'b1,
          $sformatf("arm edge during trim_start: code %0d and done %b, expected 0 and 1", thr, done));

    // RESTART
    offset_fc = offset_for(27.625);
    start_search("restart");
    run_strobes(2 * K + K / 2);
    offset_fc = offset_for(5.625);
    expect_search($sformatf("restart after %0d strobes", 2 * K + K / 2), 5);
    offset_fc = offset_for(18.625);
    expect_search("restart after done", 18);

    finished = 1'b1;
  end

endmodule
