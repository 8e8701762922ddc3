`timescale 1ps/1fs

// Check tally of the self-checking benches. Every check counts; one whose value is not 1 (0, x or z) fails and is
// printed with its time. report prints the 'checks = N' and 'failures = N' lines that the bench runners read, and
// time_out ends a bench that never reached its end with one more failed check.
module bench_checks;

  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s (at %0.3f ns)", name, $realtime / 1000.0);
    end
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  task automatic time_out();
    check("time-out", 1'b0);
    report();
    $finish;
  endtask

endmodule
