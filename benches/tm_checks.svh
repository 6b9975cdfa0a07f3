// Checks shared by logic_tb and reset_tb, included in a module that declares sel and tm_step.

// COUNTS
int checks = 0;
int failures = 0;

task automatic fail(string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
endtask

// SELECTION
task automatic expect_sel(logic [3:0] expected, string when);
    checks++;
    if (sel !== expected)
        fail($sformatf("%s: sel is %b, expected %b", when, sel, expected));
endtask

// STEP EDGE
task automatic rise_and_expect(logic [3:0] expected, real settle, string when);
    tm_step = 1'b1;
    #(settle);
    expect_sel(expected, when);
endtask

// SUMMARY
// benches/logic.tcl reads this line and counts the FAIL lines against it
task automatic report_and_finish(string bench);
    $display("%s: %0d checks, %0d failures", bench, checks, failures);
    $finish;
endtask

// WATCHDOG
initial begin
    #(100000.0);
    $fatal(1, "%m: the sequence did not finish");
end
