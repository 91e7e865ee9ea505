// Model's VREF over temperature

`timescale 1ns/1ps

module model_tb;

    real  temp_c = 27.0;
    real  vdd;
    logic pd = 1'b1, dis = 1'b0, por = 1'b0, fast = 1'b0;
    real  vref;
    real  settle;
    real  va, vb, i8, vout, i1, i2;

    fouref_model dut (.temp_c, .vdd, .pd, .dis, .por, .fast, .vref);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = dut.VDD0;
        settle = 20.0 / (6.283185307 * dut.F_FILTER) * 1e9;

        // start, then step the temperature from 0 to 100 C
        #(10e3);
        pd = 1'b0;
        for (int t = 0; t <= 100; t += 5) begin
            temp_c = t;
            #(settle);
            dut.core(t, va, vb, i8, vout, i1, i2);
            $display("point %0d %.9f %.9f %.6e %.9f %.9f %.6e %.6e", t, va, vb, i8, vout, vref, i1, i2);
        end
        $finish;
    end

endmodule
