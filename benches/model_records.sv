// Long records of the model

`timescale 1ns/1ps

module model_records;

    real  temp_c = 27.0;
    real  vdd;
    logic pd = 1'b1, dis = 1'b0, por = 1'b0, fast = 1'b0;
    logic [2:0] trim = 3'b000;
    real  vref;
    logic clk = 1'b0, en = 1'b0;
    wire  seq_pd, seq_dis, seq_por, seq_fast, ready;
    string mode;
    real  freq, period, settle, low, high, sample;
    real  va, vb, i8, vout, i1, i2;
    bit   use_seq = 1'b0;
    int   pins;

    fouref_model dut (.temp_c, .vdd, .pd(use_seq ? seq_pd : pd), .dis(use_seq ? seq_dis : dis),
                      .por(use_seq ? seq_por : por), .fast(use_seq ? seq_fast : fast), .trim, .vref);
    fouref_seq seq (.clk, .en, .pd(seq_pd), .dis(seq_dis), .por(seq_por), .fast(seq_fast), .ready);

    // clock for the start-up record
    always begin
        #(period / 2.0);
        if (use_seq) clk = ~clk;
    end

    initial begin
        vdd = dut.VDD0;
        period = 1000.0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=");

        // operating point and VREF at 5 C steps, for the model bench, with the pins at +trim= (0 .. 7)
        if (mode == "points") begin
            if ($value$plusargs("trim=%d", pins)) begin
                if (pins < 0 || pins > 7) $fatal(1, "+trim=%0d is not a pin code 0 .. 7", pins);
                trim = pins[2:0];
            end
            settle = 20.0 / (6.283185307 * dut.F_FILTER) * 1e9;
            #(10e3);
            pd = 1'b0;
            for (int t = 0; t <= 100; t += 5) begin
                temp_c = t;
                #(settle);
                dut.core(t, va, vb, i8, vout, i1, i2);
                $display("point %0d %.9f %.9f %.6e %.9f %.9f %.6e %.6e", t, va, vb, i8, vout, vref, i1, i2);
            end
        end

        // VREF at 1 C steps
        else if (mode == "tc") begin
            settle = 20.0 / (6.283185307 * dut.F_FILTER) * 1e9;
            #(10e3);
            pd = 1'b0;
            for (int t = 0; t <= 100; t++) begin
                temp_c = t;
                #(settle);
                $display("tc %0d %.9f", t, vref);
            end
        end

        // VREF at 27 C for each pin code 0 .. 7
        else if (mode == "codes") begin
            settle = 20.0 / (6.283185307 * dut.F_FILTER) * 1e9;
            #(10e3);
            pd = 1'b0;
            for (int k = 0; k < 8; k++) begin
                trim = k;
                #(settle);
                $display("code %0d %.9f", k, vref);
            end
        end

        // supply ripple of 1 mV at +freq=, after the slowest band has settled
        else if (mode == "psrr") begin
            if (!$value$plusargs("freq=%f", freq)) $fatal(1, "no +freq=");
            pd = 1'b0;
            fork
                forever begin
                    #(dut.STEP * 1e9);
                    vdd = dut.VDD0 + 1e-3 * $sin(6.283185307 * freq * $realtime * 1e-9);
                end
            join_none
            #(50.0 / freq * 1e9);
            low = 1e9;
            high = -1e9;
            repeat (int'(10.0 / (freq * dut.STEP))) begin
                #(dut.STEP * 1e9);
                if (dut.ripple < low) low = dut.ripple;
                if (dut.ripple > high) high = dut.ripple;
            end
            $display("psrr %.6e %.4f", freq, -20.0 * $log10((high - low) / 2.0 / 1e-3));
        end

        // start-up through the sequencer with the clock at +clk_mhz=
        else if (mode == "startup") begin
            if (!$value$plusargs("clk_mhz=%f", freq)) $fatal(1, "no +clk_mhz=");
            period = 1000.0 / freq;
            use_seq = 1'b1;
            #(5e3);
            en = 1'b1;
            for (sample = 0.0; sample < 400e3; sample += 500.0) begin
                $display("wave %.1f %.6f %0d %0d %0d %0d %0d", $realtime / 1e3, vref, seq_pd, seq_dis, seq_por,
                         seq_fast, ready);
                #(500.0);
            end
        end

        else $fatal(1, "unknown mode %s", mode);
        $finish;
    end

endmodule
