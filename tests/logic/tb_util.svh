int n_pass = 0;
int n_fail = 0;

task automatic check(input bit ok, input string name, input string detail = "");
  if (ok) begin
    n_pass++;
    $display("PASS %s %s", name, detail);
  end else begin
    n_fail++;
    $display("FAIL %s %s", name, detail);
  end
endtask

// $fatal on a failure, so that vvp exits non-zero
task automatic summary(input string bench);
  $display("SUMMARY %s passed = %0d failed = %0d", bench, n_pass, n_fail);
  if (n_fail != 0) $fatal(1, "%s: %0d checks failed", bench, n_fail);
  $finish;
endtask
