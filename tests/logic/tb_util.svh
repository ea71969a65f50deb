// tb_util.svh: checking helpers shared by the logic benches (included inside a bench module).
// Each check prints one PASS or FAIL line; summary() prints the totals and ends the run, with
// $fatal on any failure so that vvp's exit status is non-zero.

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

task automatic summary(input string bench);
  $display("SUMMARY %s passed = %0d failed = %0d", bench, n_pass, n_fail);
  if (n_fail != 0) $fatal(1, "%s: %0d checks failed", bench, n_fail);
  $finish;
endtask
