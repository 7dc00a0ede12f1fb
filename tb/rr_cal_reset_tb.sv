// Reset test for rr_cal: every output must be known during and after reset.
module rr_cal_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'bx;
    logic [5:0] trim;
    logic       cal, ss_rel, ss_byp, ready, sense_en;
    integer     unknowns = 0;
    integer     checks = 0;

    rr_cal dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .trim(trim), .cal(cal), .ss_rel(ss_rel), .ss_byp(ss_byp), .ready(ready),
        .sense_en(sense_en)
    );

    always #250 clk = ~clk;

    task automatic check(input string phase);
        checks = checks + 1;
        if ((^{trim, cal, ss_rel, ss_byp, ready, sense_en}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown output %s at %0t ns: trim=%b cal=%b ss_rel=%b ss_byp=%b ready=%b sense_en=%b",
                     phase, $time, trim, cal, ss_rel, ss_byp, ready, sense_en);
        end
    endtask

    // RESET WITH NO CLOCK EDGE YET
    // EN is unknown at power-up and then held low, and the comparator stays unknown through reset.
    initial begin
        #1 rst_n = 1'b0;
        #1 check("before the first clock edge");
        repeat (4) @(negedge clk) check("in reset");

        // RELEASE AND RUN THE SEQUENCE
        rst_n = 1'b1;
        cmp = 1'b0;
        repeat (120) begin
            @(negedge clk);
            cmp = $urandom % 2;
            check("after reset");
        end

        // RESET AGAIN FROM DONE
        rst_n = 1'b0;
        #10 check("in a second reset");
        if (!(cal === 1'b1 && trim === 6'b100000 && ready === 1'b0 && sense_en === 1'b0)) begin
            unknowns = unknowns + 1;
            $display("second reset did not restore cal, trim, ready and sense_en");
        end

        if (checks < 120) begin
            $display("only %0d checks ran", checks);
            $fatal(1);
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
