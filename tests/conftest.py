import pytest

from impel.device import fit, model


@pytest.fixture(scope="session")
def fit_folder(tmp_path_factory):
    """Folder of the tt fit of inv_8 and nand4_1, made once for every test that needs real device laws."""
    folder = tmp_path_factory.mktemp("fit")
    cells = folder / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__inv_8\nsky130_fd_sc_hd__nand4_1\n")
    fit.run_fit("sky130A", "tt", 25.0, 1.80, cells, "plain", folder / "out")
    return folder / "out"


@pytest.fixture(scope="session")
def fitted(fit_folder):
    return model.load(fit_folder / "tt_025C_1v80" / "plain" / "devices.json")
