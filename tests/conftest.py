import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import pytest

from strecov import netlists

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLRTN = "sky130_fd_sc_hd__dlrtn_1"
OTHERS = ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfstp_2", "sky130_fd_sc_hd__dfbbn_2",
          "sky130_fd_sc_hd__sdfrtn_1")


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """a fresh Magic extraction of the sample cells in a folder of the session's own"""
    folder = tmp_path_factory.mktemp("extracted")
    netlists.extract([DFRTP, DLRTN, *OTHERS], folder)
    return folder


def in_fresh_processes(calls):
    """run each (function, arguments) in its own process, each with one libngspice"""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=len(calls), mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]
