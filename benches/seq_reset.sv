// Fouref sequencer reset test

`timescale 1ns/1ps

module fouref_seq_reset_tb;

    localparam int CASES = 9;
    localparam real PERIOD = 1000.0;

    // one sequencer for each case, so each starts from time 0
    logic [CASES-1:0] clk;
    logic [CASES-1:0] en;
    wire  [4:0]       outputs [CASES];

    for (genvar i = 0; i < CASES; i++) begin : g_case
        wire pd, dis, por, fast, ready;
        fouref_seq dut (.clk(clk[i]), .en(en[i]), .pd, .dis, .por, .fast, .ready);
        assign outputs[i] = {pd, dis, por, fast, ready};
    end

    int unknown;
    int checked;

    // count the outputs that are X or Z
    task automatic check(input int i, input string when);
        string      names [5];
        logic [4:0] value;
        names = '{"pd", "dis", "por", "fast", "ready"};
        value = outputs[i];
        for (int b = 0; b < 5; b++) begin
            checked++;
            if (value[4 - b] !== 1'b0 && value[4 - b] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN: case %0d, %s: %s is %b", i, when, names[b], value[4 - b]);
            end
        end
    endtask

    task automatic clock(input int i, input int edges);
        repeat (edges) begin
            #(PERIOD / 2.0) clk[i] = 1'b1;
            #(PERIOD / 2.0) clk[i] = 1'b0;
        end
    endtask

    // en low for two edges from time 0, then high
    task automatic rise(input int i);
        en[i] = 1'b0;
        clk[i] = 1'b0;
        clock(i, 2);
        #(PERIOD / 4.0) en[i] = 1'b1;
    endtask

    // en falls half a period after the last rising edge
    task automatic fall(input int i, input string when);
        #(PERIOD / 2.0);
        en[i] = 1'b0;
        #0.001;
        check(i, when);
    endtask

    initial begin
        fork
            // en low from time 0, no clock edge
            begin
                en[0] = 1'b0;
                clk[0] = 1'b0;
                #0.001 check(0, "en low from time 0, clock held low, at 0+");
                #100e3 check(0, "en low from time 0, clock held low, after 100 us");
            end
            begin
                en[1] = 1'b0;
                clk[1] = 1'bz;
                #0.001 check(1, "en low from time 0, clock undriven, at 0+");
                #100e3 check(1, "en low from time 0, clock undriven, after 100 us");
            end

            // en low from time 0, clock running
            begin
                en[2] = 1'b0;
                clk[2] = 1'b0;
                #0.001 check(2, "en low from time 0, clock running, at 0+");
                clock(2, 1);
                check(2, "en low from time 0, after 1 clock edge");
                clock(2, 10);
                check(2, "en low from time 0, after 11 clock edges");
            end

            // en falls in READY with the clock stopped, and with it running
            begin
                rise(3);
                clock(3, 100);
                #20e3;
                en[3] = 1'b0;
                #0.001 check(3, "en fell in READY with the clock stopped, at 0+");
                #100e3 check(3, "en fell in READY with the clock stopped, after 100 us");
            end
            begin
                rise(4);
                clock(4, 100);
                fall(4, "en fell in READY with the clock running, at 0+");
                clock(4, 1);
                check(4, "en fell in READY, after 1 clock edge");
                clock(4, 10);
                check(4, "en fell in READY, after 11 clock edges");
            end

            // en falls in every other phase, and at a rising edge in FAST
            begin
                rise(5);
                clock(5, 4);
                fall(5, "en fell in DIS, at 0+");
            end
            begin
                rise(6);
                clock(6, 12);
                fall(6, "en fell in BIAS, at 0+");
            end
            begin
                rise(7);
                clock(7, 26);
                fall(7, "en fell in POR, at 0+");
            end
            begin
                rise(8);
                clock(8, 50);
                #(PERIOD / 2.0) clk[8] = 1'b1;
                en[8] = 1'b0;
                #0.001 check(8, "en fell in FAST at a rising edge, at 0+");
            end
        join

        $display("%0d outputs checked", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
