from altstrobe.spice import fatal_line


def test_recovered_singular_matrix_is_no_failure():
    log = ("Warning: singular matrix:  check node xdac.xr2r_b.n4\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
           "No. of Data Rows : 247\n")
    assert fatal_line(log) is None


def test_singular_matrix_without_recovery_fails():
    assert fatal_line("singular matrix:  check node n4\n") == "singular matrix:  check node n4"


def test_aborted_run_fails():
    log = "Warning: singular matrix:  check node n4\ndoAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
    assert fatal_line(log) == "run simulation(s) aborted"


def test_timestep_too_small_and_unknown_subckt_fail():
    assert fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n").startswith("doAnalyses")
    assert fatal_line("Error: Unknown subckt: x1 a b nokit_inv\n").startswith("Error")


def test_clean_log_passes():
    assert fatal_line("Circuit: read\nNo. of Data Rows : 9000\nread_ok = 1\n") is None
