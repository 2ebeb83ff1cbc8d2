import contextlib
import io
import os
import shutil
import signal

import pytest

from lase import leakage, liberty, lvs
from lase.cli import main
from lase.extract import extract_cell
from lase.kits import get_kit
from lase.libertyfiles import read_checked
from lase.signals import handle_termination
from lase.tools import job_limit

SHARED = ("shipped_library", "leaked", "clean")


def pytest_collection_modifyitems(items):
    # Under --dist loadgroup each pytest-xdist worker takes whole groups, and builds the fixtures of a group once.
    # A test that uses a costly session fixture joins that fixture's group, and any other test its file's.
    for item in items:
        group = next((name for name in SHARED if name in item.fixturenames), item.nodeid.split("::")[0])
        item.add_marker(pytest.mark.xdist_group(group))


@pytest.fixture(scope="session", autouse=True)
def share_of_the_cores():
    """Each pytest-xdist worker runs its share of the cores' tools at once, so that the workers together run one a core."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    with job_limit(max(1, (os.cpu_count() or 1) // workers)):
        yield


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130_fd_sc_hd")


@pytest.fixture(scope="session")
def voltages(kit):
    return leakage.supply_voltages(kit, liberty.read_header(kit), 1.8)


@pytest.fixture(scope="session")
def shipped_library(kit):
    """The shipped tt library parsed and checked once, as its path, tree and census, for tests that only read it."""
    path = kit.liberty_path(kit.nominal_liberty)
    library, census = read_checked(path)
    return path, library, census


@pytest.fixture(scope="session")
def extracted(kit, tmp_path_factory):
    """A fresh build folder with the named cells extracted, each matched by LVS."""

    def build(*cells):
        folder = tmp_path_factory.mktemp("build")
        for cell in cells:
            netlist = extract_cell(kit, kit.full_name(cell), folder)
            assert lvs.compare(kit, netlist, folder).matched
        return folder

    return build


@pytest.fixture(scope="session")
def clean(extracted):
    """A build with ebufn_2 and clkinv_8 extracted, compared, and run once at 25 C and 110 C, which tests copy."""
    folder = extracted("ebufn_2", "clkinv_8")
    assert main(["--build", str(folder), "leak", "--reports", str(folder / "reports"), "ebufn_2", "clkinv_8"]) == 0
    return folder


@pytest.fixture(scope="session")
def leaked(extracted):
    """nor4_1 and ebufn_2 extracted, compared and run by lase leak at 25 C and 110 C, which tests copy."""
    folder = extracted("nor4_1", "ebufn_2")
    command = ["--build", str(folder), "leak", "--temp", "25,110", "--reports", str(folder / "reports")]
    assert main(command + ["nor4_1", "ebufn_2"]) == 0
    return folder


@pytest.fixture(scope="session")
def fitted(leaked, tmp_path_factory):
    """A copy of the leaked build (nor4_1 and ebufn_2) with lase fit run on the three models that make sample names."""
    folder = tmp_path_factory.mktemp("fitted") / "build"
    shutil.copytree(leaked, folder)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert main(["--build", str(folder), "fit", "--reports", str(folder / "reports"), "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]) == 0
    return folder, out.getvalue()


@pytest.fixture
def termination():
    """SIGTERM raising Terminated for the length of a test, as lase.cli.main sets it."""
    previous = signal.getsignal(signal.SIGTERM)
    handle_termination()
    yield
    signal.signal(signal.SIGTERM, previous)
