// Fouref sequencer testbench

`timescale 1ns/1ps

module fouref_seq_tb;

    // expected sequence
    localparam int SYNC     = 2;
    localparam int DIS_CYC  = 4;
    localparam int BIAS_CYC = 32;
    localparam int POR_CYC  = 8;
    localparam int FAST_CYC = 96;

    localparam logic [4:0] RESET = 5'b10000;
    localparam logic [4:0] DIS   = 5'b11000;
    localparam logic [4:0] BIAS  = 5'b00000;
    localparam logic [4:0] POR   = 5'b00100;
    localparam logic [4:0] FAST  = 5'b00010;
    localparam logic [4:0] READY = 5'b00001;

    function automatic logic [4:0] phase_code(input int p);
        case (p)
            0:       return RESET;
            1:       return DIS;
            2:       return BIAS;
            3:       return POR;
            4:       return FAST;
            default: return READY;
        endcase
    endfunction

    // edges into a phase before it is disturbed
    function automatic int depth(input int p);
        case (p)
            0:       return 1;
            1:       return 2;
            2:       return 8;
            3:       return 4;
            4:       return 24;
            default: return 5;
        endcase
    endfunction

    localparam real BAND      = 0.01;      // ready only with VREF within 1% of final
    localparam real SETTLED   = 0.01e-3;   // V, the most VREF may move in 500 us once it counts as final
    localparam real STOP_NS   = 2e6;
    localparam real LIMIT_NS  = 200e6;

    // operating conditions and clock frequencies
    function automatic real condition_temp(input int c);
        return c == 0 ? 27.0 : c == 1 ? 0.0 : 100.0;
    endfunction

    function automatic real condition_vdd(input int c);
        return c == 0 ? 1.2 : c == 1 ? 1.08 : 1.32;
    endfunction

    function automatic real clock_mhz(input int f);
        return f == 0 ? 1.0 : f == 1 ? 0.8 : 1.2;
    endfunction

    logic clk;
    logic en;
    wire  pd, dis, por, fast, ready;
    real  vref;

    // set before time 0, so the model never sees a supply of 0 V
    real  temp_c = 27.0;
    real  vdd = 1.2;

    fouref_seq dut (.clk, .en, .pd, .dis, .por, .fast, .ready);

    fouref_model model (.temp_c, .vdd, .pd, .dis, .por, .fast, .trim(3'b000), .vref);

    wire [4:0] outputs = {pd, dis, por, fast, ready};

    // clock with a variable period that can be stopped
    real period = 1000.0;
    bit  clock_on;
    bit  clock_stopped;

    always begin
        wait (clock_on);
        #(period / 2.0);
        if (clock_on) clk = ~clk;
    end

    // failures and scenarios
    int    failures;
    int    scenarios;
    int    windows;
    string scenario = "power-up";
    int    condition;

    task automatic fail(input string what);
        failures++;
        $display("FAIL: %s: %s (t %0.3f us)", scenario, what, $realtime / 1e3);
    endtask

    // count clock edges per phase and since en rose
    // An edge at the very time en rises is left out of edges_since_en, whichever process runs first.
    int  edges_in_state;
    int  edges_since_en;
    real en_rise_time = -1.0;
    bit  release_on_edge;

    always @(posedge en) begin
        en_rise_time = $realtime;
        edges_since_en = 0;
    end

    always @(posedge clk) begin
        edges_in_state++;
        if ($realtime != en_rise_time) edges_since_en++;
    end

    // judge every change of the outputs once it has settled
    // The five outputs may reach the monitor one by one within a time step, so each change is judged
    // 1 ps later, against the outputs as they stood before it.
    logic [4:0] seen;

    task automatic check_phase(input logic [4:0] from, input logic [4:0] to, input logic [4:0] expected_from,
                               input string phase, input int edges, input int expected);
        if (from !== expected_from)
            fail($sformatf("outputs went from %b to %b", from, to));
        else if (edges != expected && !(release_on_edge && expected_from == RESET && edges == expected - 1))
            fail($sformatf("%s took %0d clock edges, expected %0d", phase, edges, expected));
    endtask

    task automatic check_step(input logic [4:0] from, input logic [4:0] to);
        if (^to === 1'bx)
            fail($sformatf("outputs %b unknown", to));
        else if (to == RESET) begin
            if (en !== 1'b0) fail($sformatf("outputs back to RESET from %b with en high", from));
        end else if (en !== 1'b1)
            fail($sformatf("outputs %b with en low", to));
        else if (clock_stopped)
            fail($sformatf("outputs went from %b to %b with the clock stopped", from, to));
        else
            case (to)
                DIS:     check_phase(from, to, RESET, "en to dis", edges_since_en, SYNC + 1);
                BIAS:    check_phase(from, to, DIS, "DIS", edges_in_state, DIS_CYC);
                POR:     check_phase(from, to, BIAS, "BIAS", edges_in_state, BIAS_CYC);
                FAST:    check_phase(from, to, POR, "POR", edges_in_state, POR_CYC);
                READY:   check_phase(from, to, FAST, "FAST", edges_in_state, FAST_CYC);
                default: fail($sformatf("outputs %b are no phase", to));
            endcase
        if (to == DIS) release_on_edge = 0;
    endtask

    always @(outputs) begin
        #0.001;
        check_step(seen, outputs);
        seen = outputs;
        edges_in_state = 0;
    end

    // power-down wins at once
    always @(negedge en) begin
        #0.001;
        if (outputs !== RESET) fail($sformatf("outputs %b just after en fell", outputs));
    end

    // VREF while ready is high
    // The window opens when ready rises and is judged when it falls, against the final VREF that a
    // settled start at the same condition measured.
    bit  watching;
    bit  ready_odd;
    real ready_low, ready_high, ready_vref;
    real final_vref [3];
    bit  final_known [3];
    real worst_band;

    always @(posedge ready) begin
        #0.001;
        watching = 1;
        ready_odd = !finite(vref);
        ready_vref = vref;
        ready_low = vref;
        ready_high = vref;
    end

    always @(vref)
        if (watching && ready === 1'b1) begin
            if (!finite(vref)) ready_odd = 1;
            if (vref < ready_low) ready_low = vref;
            if (vref > ready_high) ready_high = vref;
        end

    // false for NaN and infinity, which pass every comparison below unseen
    function automatic bit finite(input real x);
        return x == x && x - x == 0.0;
    endfunction

    task automatic judge_ready;
        real target;
        if (watching) begin
            watching = 0;
            windows++;
            target = final_vref[condition];
            if (!final_known[condition])
                fail("no final VREF known to judge ready against");
            else if (ready_odd)
                fail("VREF not a finite number while ready was high");
            else begin
                // keep the widest excursion for the summary
                if ((target - ready_low) / target > worst_band) worst_band = (target - ready_low) / target;
                if ((ready_high - target) / target > worst_band) worst_band = (ready_high - target) / target;
                if (ready_low < target * (1.0 - BAND) || ready_high > target * (1.0 + BAND))
                    fail($sformatf("VREF from %0.3f to %0.3f mV while ready was high (%0.3f mV as it rose), final %0.3f mV",
                                   ready_low * 1e3, ready_high * 1e3, ready_vref * 1e3, target * 1e3));
            end
        end
    endtask

    always @(negedge ready) judge_ready();

    // scenario steps
    task automatic start(input string name, input int cond, input real mhz);
        scenarios++;
        scenario = name;
        $display("scenario %0d: %s, %0.0f C, %0.2f V, %0.1f MHz", scenarios, name, condition_temp(cond),
                 condition_vdd(cond), mhz);
        en = 0;
        if (clock_stopped) start_clock();
        period = 1000.0 / mhz;
        repeat (4) @(posedge clk);
        condition = cond;
        temp_c = condition_temp(cond);
        vdd = condition_vdd(cond);
        repeat (2) @(posedge clk);
    endtask

    // raise or lower en a fraction of a period after a rising edge, at once with the clock stopped
    task automatic raise_en(input real phase);
        if (!clock_stopped) begin
            @(posedge clk);
            if (phase == 0.0) release_on_edge = 1;
            else #(phase * period);
        end
        if (outputs !== RESET) fail($sformatf("outputs %b while en was low", outputs));
        en = 1;
    endtask

    task automatic lower_en(input real phase);
        if (!clock_stopped) begin
            @(posedge clk);
            if (phase != 0.0) #(phase * period);
        end
        en = 0;
    endtask

    task automatic wait_state(input logic [4:0] code, input int edges_after);
        int n;
        n = 0;
        while (outputs !== code && n < 200) begin
            @(posedge clk);
            #0.001;
            n++;
        end
        if (outputs !== code) fail($sformatf("outputs never reached %b", code));
        repeat (edges_after) @(posedge clk);
    endtask

    // stop a quarter period after an edge, so the clock rests at that edge's level
    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else @(negedge clk);
        #(period / 4.0);
        clock_on = 0;
        clock_stopped = 1;
    endtask

    task automatic start_clock;
        clock_stopped = 0;
        clock_on = 1;
    endtask

    // learn the final VREF of the present condition
    task automatic settle;
        real earlier;
        int  n;
        if (outputs !== READY) fail("settling without ready");
        #2e6;
        n = 0;
        do begin
            earlier = vref;
            #0.5e6;
            n++;
        end while ((vref - earlier > SETTLED || earlier - vref > SETTLED) && n < 20);
        if (!finite(vref) || vref <= 0.0)
            fail($sformatf("final VREF %f V", vref));
        else if (vref - earlier > SETTLED || earlier - vref > SETTLED)
            fail($sformatf("VREF still moves by %0.3f mV in 500 us", (vref - earlier) * 1e3));
        else begin
            final_vref[condition] = vref;
            final_known[condition] = 1;
            $display("final VREF %0.3f mV at %0.0f C, %0.2f V, %0.1f ms after ready", vref * 1e3,
                     temp_c, vdd, 2.0 + 0.5 * n);
        end
    endtask

    initial begin
        real phases [6];
        real widths [3];
        real offsets [3];
        real stop_vref;

        // reset at time 0
        en = 0;
        clk = 0;
        clock_on = 1;

        // settled start at each condition
        for (int c = 0; c < 3; c++) begin
            start("start and settle", c, 1.0);
            raise_en(0.001);
            wait_state(READY, 0);
            settle();
        end

        // clock at its ends
        for (int f = 1; f < 3; f++)
            for (int c = 0; c < 3; c++) begin
                start("start", c, clock_mhz(f));
                raise_en(0.5);
                wait_state(READY, 100);
            end

        // en released at several clock phases
        phases = '{0.0, 0.001, 0.25, 0.5, 0.75, 0.999};
        foreach (phases[i]) begin
            start($sformatf("en released %0.3f of a period after an edge", phases[i]), 0, 1.0);
            raise_en(phases[i]);
            wait_state(READY, 5);
        end

        // en dropped in every phase, clock running
        // The drop in FAST comes at a clock edge, where the state register also steps.
        for (int f = 0; f < 3; f++)
            for (int p = 0; p < 6; p++) begin
                start($sformatf("en dropped in phase %b", phase_code(p)), f, clock_mhz(f));
                raise_en(0.3);
                wait_state(phase_code(p), depth(p));
                lower_en(phase_code(p) == FAST ? 0.0 : 0.6);
                repeat (3) @(posedge clk);
                raise_en(0.2);
                wait_state(READY, 5);
            end

        // low glitches on en in every running phase
        // Each starts a fraction of a period after a rising edge: the first two end before the
        // next edge, the third spans it.
        widths = '{1.0, 0.4, 0.9};
        offsets = '{0.05, 0.05, 0.5};
        foreach (widths[w]) begin
            start($sformatf("en low for %0.3f periods in every phase", widths[w] == 1.0 ? 0.001 : widths[w]), 0, 1.0);
            raise_en(0.1);
            for (int p = 1; p < 6; p++) begin
                wait_state(phase_code(p), 1);
                @(posedge clk);
                #(offsets[w] * period);
                en = 0;
                #(widths[w] == 1.0 ? 1.0 : widths[w] * period);
                if (outputs !== RESET) fail($sformatf("outputs %b at the end of a low glitch", outputs));
                en = 1;
            end
            wait_state(READY, 5);
        end

        // high glitches on en while it is low, then a true rise soon after
        foreach (widths[w]) begin
            start($sformatf("en high for %0.3f periods", widths[w] == 1.0 ? 0.001 : widths[w]), 0, 1.0);
            @(posedge clk);
            #(offsets[w] * period);
            en = 1;
            #(widths[w] == 1.0 ? 1.0 : widths[w] * period);
            en = 0;
            #(0.2 * period);
            en = 1;
            wait_state(READY, 5);
            start($sformatf("en high for %0.3f periods, then low", widths[w] == 1.0 ? 0.001 : widths[w]), 0, 1.0);
            @(posedge clk);
            #(offsets[w] * period);
            en = 1;
            #(widths[w] == 1.0 ? 1.0 : widths[w] * period);
            en = 0;
            repeat (10) @(posedge clk);
            raise_en(0.4);
            wait_state(READY, 5);
        end

        // clock stopped in every phase, then restarted
        for (int p = 0; p < 6; p++) begin
            start($sformatf("clock stopped in phase %b", phase_code(p)), 0, 1.0);
            raise_en(0.3);
            wait_state(phase_code(p), depth(p));
            stop_clock(p % 2);
            stop_vref = vref;
            #(STOP_NS);
            $display("clock stopped %0.0f us in phase %b: VREF from %0.3f mV to %0.3f mV", STOP_NS / 1e3,
                     phase_code(p), stop_vref * 1e3, vref * 1e3);
            if (outputs !== phase_code(p)) fail($sformatf("outputs %b with the clock stopped", outputs));
            start_clock();
            wait_state(READY, 5);
        end

        // clock stopped in every phase, en dropped and raised while it is stopped
        for (int p = 0; p < 6; p++) begin
            start($sformatf("clock stopped in phase %b, en dropped", phase_code(p)), 0, 1.0);
            raise_en(0.3);
            wait_state(phase_code(p), depth(p));
            stop_clock((p + 1) % 2);
            #20e3;
            lower_en(0.0);
            #20e3;
            raise_en(0.0);
            #20e3;
            if (outputs !== RESET) fail($sformatf("outputs %b after en rose with the clock stopped", outputs));
            start_clock();
            wait_state(READY, 5);
        end

        // sum up
        start("end", 0, 1.0);
        if (windows == 0) fail("no window of ready was judged");
        $display("%0d scenarios, %0d windows of ready judged", scenarios - 1, windows);
        $display("widest excursion of VREF with ready high: %0.3f%% of final", worst_band * 100.0);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(LIMIT_NS);
        $fatal(1, "still running after %0.0f ms", LIMIT_NS / 1e6);
    end

endmodule
