// Calibration sequencer testbench
`timescale 1ns/1ps
module tb_cal_seq;
    logic clk = 0, rst_n, cmp = 0;
    initial rst_n = 0;
    logic cal, cal_b, hold, hold_b, eq, cmp_clk, half, rdy;
    logic [5:0] dac;
    real required;          // required code; correction needed R = 2*required - 63 units
    integer failures = 0;
    integer edge_count;
    integer t_hold_rise, t_cal_rise, t_cal_fall, t_hold_fall, t_rdy, t_eq_first, strobes;
    integer activity_after_rdy;
    integer low_end_ok = 0;
    integer high_end_ok = 0;
    integer reset_unknowns = 0;
    logic clk_run = 1;

    cal_seq dut (.clk, .rst_n, .cmp, .cal, .cal_b, .hold, .hold_b, .eq, .cmp_clk, .dac, .half, .rdy);

    always #500 clk = clk_run ? ~clk : 1'b0;

    function real correction(input logic [5:0] code, input logic h);
        correction = 2.0*code - 63.0 + (h ? 0.5 : -0.5);
    endfunction

    // comparator: decides from the code at the strobe edge, holds otherwise
    logic decision;
    always @(posedge cmp_clk) begin
        decision = correction(dac, half) > 2.0*required - 63.0;
        #20 cmp = decision;
    end

    // Watch the equaliser against the strobe at every change, not only at clock edges
    realtime t_eq_fall = 0, t_strobe_rise = 0, t_strobe_fall = -1e9;
    logic [6:0] trial;
    integer overlaps = 0, short_gaps = 0, short_develops = 0, unequalised_strobes = 0, strobe_width_bad = 0;
    integer eq_pulses = 0;
    logic strobe_open = 0;
    always @(eq or cmp_clk) if (eq === 1'b1 && cmp_clk === 1'b1) overlaps++;
    always @(posedge eq) begin
        eq_pulses++;
        if ($realtime - t_strobe_fall < 500.0) short_gaps++;
    end
    always @(negedge eq) begin
        t_eq_fall = $realtime;
        trial = {dac, half};
    end
    always @(posedge cmp_clk) begin
        t_strobe_rise = $realtime;
        strobe_open = cmp_clk === 1'b1;
        if (eq_pulses != 1) unequalised_strobes++;
        eq_pulses = 0;
        if ($realtime - t_eq_fall < 1900.0 || {dac, half} !== trial) short_develops++;
    end
    always @(negedge cmp_clk) begin
        if (strobe_open && $realtime - t_strobe_rise != 500.0) strobe_width_bad++;
        strobe_open = 0;
        t_strobe_fall = $realtime;
    end

    // event log in clock edges since rst_n release
    logic cal_q, hold_q, rdy_q, cmpclk_q, eq_q;
    always @(posedge clk) begin
        #1;
        edge_count = edge_count + 1;
        if (hold && !hold_q) t_hold_rise = edge_count;
        if (!hold && hold_q) t_hold_fall = edge_count;
        if (cal && !cal_q) t_cal_rise = edge_count;
        if (!cal && cal_q) t_cal_fall = edge_count;
        if (rdy && !rdy_q) t_rdy = edge_count;
        if (cmp_clk && !cmpclk_q) strobes = strobes + 1;
        if (eq && !eq_q && t_eq_first < 0) t_eq_first = edge_count;
        if (rdy_q && ({cal, hold, eq, cmp_clk, dac, half} !== {cal_q, hold_q, eq_q, cmpclk_q, dac, half} || cmp_clk || eq)) activity_after_rdy++;
        cal_q = cal; hold_q = hold; rdy_q = rdy; cmpclk_q = cmp_clk; eq_q = eq;
    end

    task check(input string what, input logic ok);
        if (!ok) begin failures++; $display("FAIL %s", what); end
    endtask

    task check_reset_values(input string where);
        if ((^{cal, cal_b, hold, hold_b, eq, cmp_clk, dac, half, rdy}) === 1'bx) reset_unknowns++;
        check({where, ": no X"}, (^{cal, cal_b, hold, hold_b, eq, cmp_clk, dac, half, rdy}) !== 1'bx);
        check({where, ": reset values"}, {cal, cal_b, hold, hold_b, eq, cmp_clk, dac, half, rdy} === {1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 6'b100000, 1'b0, 1'b0});
    endtask

    task start_run;
        @(negedge clk); #100 rst_n = 1;
        edge_count = 0; t_hold_rise = -1; t_cal_rise = -1; t_cal_fall = -1; t_hold_fall = -1; t_rdy = -1; t_eq_first = -1;
        strobes = 0; activity_after_rdy = 0; eq_pulses = 0; t_strobe_fall = -1e9;
        cal_q = cal; hold_q = hold; rdy_q = rdy; cmpclk_q = cmp_clk; eq_q = eq;
    endtask

    task run_case(input real q);
        real err;
        required = q;
        rst_n = 0; #2300; check_reset_values("reset");
        start_run;
        repeat (180) @(posedge clk);
        #2;
        err = correction(dac, half) - (2.0*q - 63.0);
        $display("required %6.2f  code %2d half %0d  error %5.2f LSB  hold %0d..%0d cal %0d..%0d strobes %0d rdy %0d",
                 q, dac, half, err/2.0, t_hold_rise, t_hold_fall, t_cal_rise, t_cal_fall, strobes, t_rdy);
        check("error within half LSB", err <= 1.0 && err >= -1.0);
        if (q <= 0.0 && err <= 1.0 && err >= -1.0) low_end_ok = 1;
        if (q >= 63.0 && err <= 1.0 && err >= -1.0) high_end_ok = 1;
        check("half set", half === 1'b1);
        check("hold rises 16 clocks after reset release", t_hold_rise == 18);
        check("cal rises 2 clocks after hold", t_cal_rise == 20);
        check("cal high 24 clocks", t_cal_fall == 44);
        check("hold falls 2 clocks after cal", t_hold_fall == 46);
        check("rdy 64 clocks after hold falls", t_rdy == 110);
        check("six strobes of half a clock", strobes == 6 && strobe_width_bad == 0);
        check("eq rises with cal", t_eq_first == t_cal_rise);
        check("eq never high with cmp_clk", overlaps == 0);
        check("half a clock from cmp_clk falling to eq rising", short_gaps == 0);
        check("eq high once before each strobe", unequalised_strobes == 0);
        check("trial develops at least 1.9 us before its strobe", short_develops == 0);
        check("quiet after rdy", activity_after_rdy == 0 && rdy === 1'b1 && cal === 0 && hold === 0);
        check("complements", cal_b === ~cal && hold_b === ~hold);
        check("clock gated", dut.gated_clk === 1'b0);
    endtask

    initial begin
        #1 check_reset_values("power-on");
        run_case(0.0);
        run_case(63.0);
        run_case(-0.2);
        run_case(63.2);
        run_case(31.9);
        run_case(32.0);
        run_case(32.1);
        run_case(0.6);
        run_case(17.3);
        run_case(42.75);
        run_case(62.49);
        run_case(5.0);

        // restart mid-search
        required = 12.3;
        rst_n = 0; #2300; start_run;
        repeat (29) @(posedge clk);
        #300 rst_n = 0; #1;
        check_reset_values("reset mid-search");
        run_case(50.2);

        // restart after ready
        #3000 rst_n = 0; #1 check_reset_values("reset after rdy");
        run_case(22.2);

        // stop the clock in hold: RDY must stay low
        required = 40.0;
        rst_n = 0; #2300; start_run;
        repeat (19) @(posedge clk);
        clk_run = 0;
        #200000;
        check("clock stopped in hold keeps RDY low", rdy === 1'b0 && hold === 1'b1);
        clk_run = 1;

        if (failures == 0) $display("PASS cal_seq bench");
        else $display("FAILED %0d checks", failures);
        $display("failures = %0d", failures);
        $display("ends_converged = %0d", low_end_ok + high_end_ok);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end
endmodule
