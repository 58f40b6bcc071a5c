import json

import pytest

from sevrx import cosim, driver

PARAMS_TT = driver.PARAMS["tt"]


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="make rtl"):
        cosim.run_job(cosim.TEST_MODULE, {}, tmp_path / "run", build_dir=tmp_path / "rtl")
    assert not (tmp_path / "run").exists()
    with pytest.raises(driver.DriverError, match="make rtl"):
        driver.run_rtl(PARAMS_TT, tmp_path / "run", build_dir=tmp_path / "rtl")


def test_missing_characterisation_fails_before_the_run(tmp_path):
    with pytest.raises(cosim.CosimError, match="no characterisation"):
        cosim.train(tmp_path / "params_tt.json", tmp_path / "run")
    assert not (tmp_path / "run").exists()


# each starts Verilator and fails before reset, a few seconds

@pytest.mark.parametrize("test_module", [cosim.TEST_MODULE, driver.RTL_TEST_MODULE])
def test_error_in_the_test_reaches_the_caller(tmp_path, test_module):
    job = {"params": str(tmp_path / "params_tt.json"), "seed": 1, "pattern": 7, "impairments": None,
           "skew_ui": 0.0}
    with pytest.raises(cosim.CosimError, match="the simulation failed"):
        cosim.run_job(test_module, job, tmp_path)
    written = json.loads((tmp_path / "job.json").read_text())
    assert written == dict(job, result=str(tmp_path.resolve() / "result.json"))
    assert "params_tt.json" in json.loads((tmp_path / "result.json").read_text())["error"]
