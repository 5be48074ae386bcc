// ============================================================================
// engine_bench_case.sv -- known outputs for the engine bench's reader
// ============================================================================

module engine_bench_case;

    string test;

    initial begin
        test = "none";
        void'($value$plusargs("test=%s", test));
        if (test == "clean") begin
            $display("PASS first: ok");
            $display("PASS second: ok");
            $display("PASS third: ok");
        end else if (test == "failing") begin
            $display("PASS first: ok");
            $display("FAIL second: wrong");
            $display("FAIL third: wrong");
        end else if (test == "reset") begin
            $display("unknown_outputs = 3");
        end else if (test == "garbled") begin
            $display("unknown_outputs = 3x");
        end else if (test == "stopped") begin
            $display("PASS first: ok");
            $finish;
        end
        $display("end of test %s", test);
        $finish;
    end

endmodule
