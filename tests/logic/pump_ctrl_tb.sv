//-----------------------------------------------------------------------
// pump_ctrl_tb.sv
// Self-checking testbench of pump_ctrl against its model
//-----------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_ctrl_tb;

    // ------------------------------------------------------------ timing
    // Every half period of the 20 MHz clock is one slot around its edge.
    // The outputs are checked 10 ns after the edge and 3 ns before the next
    // one. No input moves in the 1.5 ns before a check, so the flops of the
    // gate-level run, 1 ns from clock or reset to Q, have settled.
    localparam realtime HALF_PERIOD = 25.0;
    localparam realtime FIRST_EDGE  = 20.0;
    localparam realtime CHECK_AFTER = 10.0;
    localparam realtime CHECK_AHEAD = 3.0;

    // want reaches the skip flops with no synchroniser, so a want edge close
    // to a clk edge can be taken at that edge or at the next one. The model
    // accepts either outcome for an edge within 1 ns of a want edge. The
    // kit's ss_n40C_1v60 Liberty gives dfrtp_1 and dfrtn_1 up to 0.45 ns of
    // setup and 0.19 ns of hold with sharp edges, and the clock gate and the
    // want path move that aperture by a few hundred ps. Every other edge,
    // including want edges from 1 to 2.5 ns either side, is checked exactly.
    localparam realtime WINDOW      = 1.0;
    localparam realtime NEAR        = 2.5;
    localparam realtime LONG_SKIP   = 1000.0;

    // ------------------------------------------------------------ device and model
    logic clk, en, dis, want;

    // Nonblocking, so that run falls after the flop processes of the RTL
    // wait on it. A declaration initializer would set run low before any
    // process starts, and the RTL's edge-triggered reset would never fire.
    initial begin
        clk  <= 1'b0;
        en   <= 1'b0;
        dis  <= 1'b0;
        want <= 1'b0;
    end

    supply1 vdd;
    supply0 vss;

    wire pclk, park, run, ready;
    wire model_pclk, model_park, model_run, model_ready;
    wire either, pclk_other;

    pump_ctrl dut (
        .clk   (clk),
        .en    (en),
        .dis   (dis),
        .want  (want),
        .pclk  (pclk),
        .park  (park),
        .run   (run),
        .ready (ready),
        .vdd   (vdd),
        .vss   (vss)
    );

    pump_ctrl_model #(.WINDOW(WINDOW)) model (
        .clk        (clk),
        .en         (en),
        .dis        (dis),
        .want       (want),
        .park       (model_park),
        .run        (model_run),
        .pclk       (model_pclk),
        .ready      (model_ready),
        .either     (either),
        .pclk_other (pclk_other)
    );

    settled_transitions dut_pclk_edges    (.signal(pclk));
    settled_transitions dut_park_edges    (.signal(park));
    settled_transitions dut_run_edges     (.signal(run));
    settled_transitions dut_ready_edges   (.signal(ready));
    settled_transitions model_pclk_edges  (.signal(model_pclk));
    settled_transitions model_park_edges  (.signal(model_park));
    settled_transitions model_run_edges   (.signal(model_run));
    settled_transitions model_ready_edges (.signal(model_ready));

    // ------------------------------------------------------------ checking
    int   failures = 0;
    int   checks   = 0;
    int   reported = 0;
    bit   judged   = 1'b0;
    bit   excusing = 1'b0;
    logic pclk_before;

    task automatic fail(input string what);
        failures++;
        if (reported < 20) begin
            $display("note: mismatch at %0.3f ns: %s", $realtime, what);
            reported++;
        end
    endtask

    task automatic compare(input string name, input logic seen, input logic expected);
        checks++;
        if (seen !== expected)
            fail($sformatf("%s is %b, model %b", name, seen, expected));
    endtask

    task automatic compare_edges(input string name, input int seen, input int expected);
        checks++;
        if (seen != expected)
            fail($sformatf("%s changed %0d times, model %0d", name, seen, expected));
    endtask

    // While run moves within an interval, only the levels are checked. pclk
    // can then pulse for a flop delay before the reset takes it, and the
    // clock generator is parked by park itself.
    task automatic check_interval();
        bit run_moved;
        int pclk_expected;

        run_moved = model_run_edges.count != 0;
        excusing  = either;
        if (either && (pclk === model_pclk || pclk === pclk_other))
            model.adopt(pclk);

        compare("pclk", pclk, model_pclk);
        compare("park", park, model_park);
        compare("run", run, model_run);
        compare("ready", ready, model_ready);

        if (judged) begin
            compare_edges("park", dut_park_edges.count, model_park_edges.count);
            compare_edges("run", dut_run_edges.count, model_run_edges.count);
            compare_edges("ready", dut_ready_edges.count, model_ready_edges.count);
            if (!run_moved) begin
                pclk_expected = excusing ? (pclk !== pclk_before) : model_pclk_edges.count;
                compare_edges("pclk", dut_pclk_edges.count, pclk_expected);
            end
        end

        // The counters settle 1 ps after a change, adopt() included.
        #0.002;
        dut_pclk_edges.clear();
        dut_park_edges.clear();
        dut_run_edges.clear();
        dut_ready_edges.clear();
        model_pclk_edges.clear();
        model_park_edges.clear();
        model_run_edges.clear();
        model_ready_edges.clear();
        pclk_before = pclk;
        judged      = 1'b1;
    endtask

    // ------------------------------------------------------------ coverage
    int dis_while_running = 0;
    int en_drop_in_burst  = 0;
    int together          = 0;
    int long_skips        = 0;
    int ready_sets        = 0;
    int ready_clears      = 0;
    int near_excused [2];
    int near_exact   [2];
    int mid_changes       = 0;
    int stopped_clock     = 0;
    realtime quiet_since  = 0.0;

    task automatic note_enable(input logic next_en, input logic next_dis);
        if (model_run && next_dis && !dis)
            dis_while_running++;
        if (model_run && want && !next_en && en)
            en_drop_in_burst++;
    endtask

    task automatic note_want(input realtime offset, input bit clock_runs);
        realtime distance;
        distance = offset < 0.0 ? -offset : offset;
        if (!model_run)
            return;
        if (clock_runs && distance < WINDOW)
            near_excused[clk ^ (offset < 0.0)]++;
        else if (clock_runs && distance <= NEAR)
            near_exact[clk ^ (offset < 0.0)]++;
        else if (offset > CHECK_AFTER)
            mid_changes++;
    endtask

    always @(posedge model_ready) ready_sets++;
    always @(negedge model_ready) ready_clears++;

    always @(negedge want or posedge model_run)
        quiet_since = $realtime;

    always @(posedge want)
        if (model_run && $realtime - quiet_since >= LONG_SKIP)
            long_skips++;

    always @(negedge model_run)
        if (!want && $realtime - quiet_since >= LONG_SKIP)
            long_skips++;

    // ------------------------------------------------------------ slots
    localparam int SET_EN   = 0;
    localparam int SET_DIS  = 1;
    localparam int SET_BOTH = 2;
    localparam int SET_WANT = 3;
    localparam int EDGE     = 4;
    localparam int CHECK    = 5;

    int         queued = 0;
    int         kinds   [16];
    realtime    offsets [16];
    logic [1:0] values  [16];
    realtime    slot_edge = FIRST_EDGE;

    // Events at the same offset keep the order in which they were queued.
    task automatic at(input int kind, input realtime offset, input logic [1:0] value);
        int place;
        place = queued;
        while (place > 0 && offsets[place - 1] > offset) begin
            kinds[place]   = kinds[place - 1];
            offsets[place] = offsets[place - 1];
            values[place]  = values[place - 1];
            place--;
        end
        kinds[place]   = kind;
        offsets[place] = offset;
        values[place]  = value;
        queued++;
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic apply(input int kind, input realtime offset, input logic [1:0] value,
                         input bit clock_runs);
        case (kind)
            SET_EN: begin
                note_enable(value[0], dis);
                en = value[0];
            end
            SET_DIS: begin
                note_enable(en, value[0]);
                dis = value[0];
            end
            SET_BOTH: begin
                note_enable(value[1], value[0]);
                if (en != value[1] && dis != value[0])
                    together++;
                en  = value[1];
                dis = value[0];
            end
            SET_WANT: begin
                note_want(offset, clock_runs);
                want = value[0];
            end
            EDGE:  clk = value[0];
            CHECK: check_interval();
        endcase
    endtask

    // One half period, from 3 ns before its edge to 3 ns before the next.
    task automatic slot(input bit clock_runs = 1'b1);
        wait_until(slot_edge - CHECK_AHEAD);
        check_interval();
        if (clock_runs)
            at(EDGE, 0.0, {1'b0, !clk});
        at(CHECK, CHECK_AFTER, 2'b00);
        for (int i = 0; i < queued; i++) begin
            wait_until(slot_edge + offsets[i]);
            apply(kinds[i], offsets[i], values[i], clock_runs);
        end
        queued    = 0;
        slot_edge = slot_edge + HALF_PERIOD;
    endtask

    task automatic idle(input int count, input bit clock_runs = 1'b1);
        repeat (count)
            slot(clock_runs);
    endtask

    // The next slot's edge rises when clk is low now.
    task automatic align(input bit rising);
        if ((clk == 1'b0) != rising)
            slot();
    endtask

    // ------------------------------------------------------------ directed sequences
    realtime positions [12] = '{-2.0, -1.5, -0.7, -0.3, -0.1, 0.1, 0.3, 0.7, 1.5, 2.0, 5.0, 15.0};

    task automatic directed();
        // parked, want moving, clock running
        idle(4);
        at(SET_WANT, 5.0, 1);
        slot();
        at(SET_WANT, 14.0, 0);
        slot();
        at(SET_WANT, -0.3, 1);
        slot();
        at(SET_WANT, 0.3, 0);
        slot();
        idle(2);

        // enable, first burst, first trip sets ready
        at(SET_EN, 14.0, 1);
        slot();
        idle(2);
        align(1);
        at(SET_WANT, -0.3, 1);
        slot();
        idle(6);
        at(SET_WANT, 15.0, 0);
        slot();
        idle(3);

        // want edges at each position around both clock edges
        for (int rising = 0; rising < 2; rising++)
            foreach (positions[i]) begin
                align(rising);
                at(SET_WANT, positions[i], 1);
                slot();
                idle(3);
                align(rising);
                at(SET_WANT, positions[i], 0);
                slot();
                idle(2);
            end

        // dis raised mid-burst, then a fresh start
        at(SET_WANT, 15.0, 1);
        slot();
        idle(3);
        at(SET_DIS, 5.0, 1);
        at(SET_WANT, 6.0, 0);
        slot();
        idle(3);
        at(SET_DIS, 15.0, 0);
        slot();
        idle(2);
        at(SET_WANT, 15.0, 1);
        slot();
        idle(4);
        at(SET_WANT, -1.5, 0);
        slot();
        idle(2);

        // dis raised just after and just before a rising edge in a burst
        at(SET_WANT, 15.0, 1);
        slot();
        align(1);
        at(SET_DIS, 0.3, 1);
        at(SET_WANT, 1.0, 0);
        slot();
        idle(2);
        at(SET_DIS, 15.0, 0);
        slot();
        idle(2);
        at(SET_WANT, 15.0, 1);
        slot();
        align(1);
        at(SET_DIS, -0.3, 1);
        at(SET_WANT, 0.5, 0);
        slot();
        idle(2);
        at(SET_DIS, 15.0, 0);
        slot();
        idle(2);

        // en dropped mid-burst at a falling edge
        at(SET_WANT, 15.0, 1);
        slot();
        idle(2);
        align(0);
        at(SET_EN, 0.2, 0);
        at(SET_WANT, 1.2, 0);
        slot();
        idle(2);
        at(SET_EN, 15.0, 1);
        slot();
        idle(2);

        // en and dis together, with no pulse on park where neither runs
        at(SET_BOTH, 5.0, 2'b01);
        slot();
        idle(2);
        at(SET_BOTH, 15.0, 2'b10);
        slot();
        idle(2);
        at(SET_EN, 15.0, 0);
        slot();
        at(SET_BOTH, -0.2, 2'b11);
        slot();
        idle(2);
        at(SET_BOTH, 0.2, 2'b00);
        slot();
        at(SET_EN, 15.0, 1);
        slot();
        idle(2);

        // long skips, with pclk held high and then low
        at(SET_WANT, 15.0, 1);
        slot();
        idle(2);
        align(1);
        at(SET_WANT, 1.5, 0);
        slot();
        idle(300);
        at(SET_WANT, 15.0, 1);
        slot();
        idle(3);
        align(0);
        at(SET_WANT, 1.5, 0);
        slot();
        idle(300);

        // clock stopped high, parked and started again while it is stopped
        at(SET_WANT, 15.0, 1);
        slot();
        align(1);
        slot();
        stopped_clock++;
        idle(2, 0);
        at(SET_DIS, 5.0, 1);
        at(SET_WANT, 5.5, 0);
        slot(0);
        at(SET_DIS, 15.0, 0);
        slot(0);
        idle(2, 0);
        at(SET_WANT, 5.0, 1);
        slot(0);
        idle(2, 0);
        idle(4);

        // clock stopped low while en falls and rises
        align(0);
        slot();
        at(SET_EN, 5.0, 0);
        at(SET_WANT, 6.0, 0);
        slot(0);
        at(SET_EN, 15.0, 1);
        slot(0);
        idle(2, 0);
        idle(2);

        // dis pulse of 2 ns, then a want pulse of 2 ns sets ready
        at(SET_WANT, 15.0, 1);
        slot();
        idle(2);
        at(SET_DIS, 5.0, 1);
        at(SET_WANT, 5.5, 0);
        at(SET_DIS, 7.0, 0);
        slot();
        idle(2);
        at(SET_WANT, 13.0, 1);
        at(SET_WANT, 15.0, 0);
        slot();
        idle(4);
    endtask

    // ------------------------------------------------------------ random sequences
    integer seed   = 1;
    int     cycles = 2000;
    int     spell  = 0;

    function automatic int draw(input int span);
        draw = $unsigned($random(seed)) % span;
    endfunction

    // An offset from the slot's edge: near the edge on either side, between
    // the edge and the first check, or in the middle of the half period.
    // margin keeps room for a later event before the next check.
    function automatic realtime pick_offset(input realtime margin);
        int      zone;
        realtime size;
        zone = draw(100);
        if (zone < 45) begin
            size = 0.05 + draw(2451) / 1000.0;
            pick_offset = draw(2) ? size : -size;
        end else if (zone < 60) begin
            pick_offset = NEAR + draw(int'((6.0 - margin) * 1000.0)) / 1000.0;
        end else begin
            pick_offset = 11.0 + draw(int'((9.5 - margin) * 1000.0)) / 1000.0;
        end
    endfunction

    function automatic int burst_length();
        burst_length = draw(100) < 5 ? 20 + draw(80) : 1 + draw(8);
    endfunction

    function automatic int skip_length();
        skip_length = draw(100) < 4 ? 40 + draw(120) : 1 + draw(8);
    endfunction

    // The comparator holds want low while parked and for a few slots after
    // run rises, and lets it fall soon after run falls.
    task automatic random_slot();
        bit         running, next_run;
        int         pick;
        realtime    offset;
        logic       next_en, next_dis;

        running = en && !dis;
        if (draw(1000) < 15) begin
            pick     = draw(3);
            next_en  = (pick != 1) ? !en : en;
            next_dis = (pick != 0) ? !dis : dis;
            next_run = next_en && !next_dis;
            offset   = pick_offset(1.5);
            case (pick)
                0: at(SET_EN, offset, {1'b0, next_en});
                1: at(SET_DIS, offset, {1'b0, next_dis});
                2: at(SET_BOTH, offset, {next_en, next_dis});
            endcase
            if (running && !next_run && want)
                at(SET_WANT, offset + 0.2 + draw(1300) / 1000.0, 0);
            if (next_run && !running)
                spell = 1 + draw(6);
        end else if (running) begin
            if (spell > 0)
                spell--;
            if (spell == 0) begin
                at(SET_WANT, pick_offset(0.0), {1'b0, !want});
                spell = want ? skip_length() : burst_length();
            end
        end
        slot();
    endtask

    // ------------------------------------------------------------ main
    int uncovered;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));

        directed();
        repeat (2 * cycles)
            random_slot();
        wait_until(slot_edge - CHECK_AHEAD);
        check_interval();

        uncovered = (dis_while_running == 0) + (en_drop_in_burst == 0) + (together == 0)
                  + (long_skips == 0) + (ready_sets == 0) + (ready_clears == 0)
                  + (near_excused[0] == 0) + (near_excused[1] == 0)
                  + (near_exact[0] == 0) + (near_exact[1] == 0)
                  + (mid_changes == 0) + (stopped_clock == 0);

        $display("slots = %0d", int'((slot_edge - FIRST_EDGE) / HALF_PERIOD));
        $display("checks = %0d", checks);
        $display("excused_edges = %0d", model.excused);
        $display("dis_while_running = %0d", dis_while_running);
        $display("en_drop_in_burst = %0d", en_drop_in_burst);
        $display("en_dis_together = %0d", together);
        $display("long_skips = %0d", long_skips);
        $display("ready_sets = %0d", ready_sets);
        $display("want_near_rising = %0d", near_excused[1] + near_exact[1]);
        $display("want_near_falling = %0d", near_excused[0] + near_exact[0]);
        $display("uncovered = %0d", uncovered);
        $display("failures = %0d", failures);
    end

endmodule
