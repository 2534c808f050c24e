// cal_seq replay of a recorded stimulus

`timescale 1ns / 1ps

module seq_replay;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       cal, cal_b, hold, hold_b, eq, cmp_clk, half, rdy;
    logic [5:0] dac;
    logic       reset_seen = 1'b0;
    string      path, line;
    int         file, count, index;

    cal_seq dut (.*);

    initial begin
        // Open the stimulus
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fgets(line, file) == 0 || $sscanf(line, "half_clocks %d", count) != 1 || count < 1)
            $fatal(1, "%s: first line is not half_clocks N", path);

        // Reset first, as the transistor run starts from an operating point with EN low
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;

        // Apply rst_n and cmp, then toggle the clock and print the outputs
        for (index = 0; index < count; index++) begin
            if ($fgets(line, file) == 0)
                $fatal(1, "%s ends after %0d of %0d half clocks", path, index, count);
            if (line.len() != 4 || line[1] != " " || line[3] != "\n"
                    || (line[0] != "0" && line[0] != "1") || (line[2] != "0" && line[2] != "1"))
                $fatal(1, "%s: unparsed line %0d: %s", path, index + 2, line);
            rst_n = line[0] == "1";
            cmp   = line[2] == "1";
            if (!rst_n)
                reset_seen = 1'b1;
            #10 clk = ~clk;
            #10;
            // Icarus 13 reports a known concatenation as unknown to $isunknown, so reduce it instead
            if (reset_seen && (^{dac, half, hold, eq, cmp_clk, cal, rdy}) === 1'bx)
                $fatal(1, "x or z on an output at half clock %0d", index);
            $display("%0d %b %b %b %b %b %b %b", index, dac, half, hold, eq, cmp_clk, cal, rdy);
            #480;
        end

        // Refuse lines past the count
        while ($fgets(line, file) != 0)
            if (line != "\n")
                $fatal(1, "%s has lines past its %0d half clocks", path, count);
        $display("end %0d", count);
        $finish(0);
    end

endmodule
