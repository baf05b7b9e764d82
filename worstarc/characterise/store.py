# Stored cell results

import hashlib
import pickle
from functools import lru_cache
from importlib import resources
from pathlib import Path

from ..kit import kitlib
from ..kit.ngspice import environment_hash

# every source that a measured result depends on; the writer, the checks and the command line are
# left out, so that a change to them reuses the stored results
MEASURED = ("characterise/ccs.py", "characterise/cell.py", "characterise/decks.py", "characterise/decks/cell.sp",
            "characterise/grid.py", "characterise/measure.py", "characterise/store.py", "discovery/discover.py",
            "kit/boolean.py", "kit/kitlib.py", "kit/ngspice.py")


class StoreError(Exception):
    pass


@lru_cache(maxsize=None)
def sources_hash():
    digest = hashlib.sha256()
    package = resources.files("worstarc")
    for name in MEASURED:
        digest.update(name.encode())
        digest.update(package.joinpath(name).read_bytes())
    return digest.hexdigest()


def result_key(deck, corner_name):
    """Hash of what a cell's result at one corner is made from: the measuring sources, the deck
    (which holds the parsed devices), the kit library that gives the header, and the models,
    .spiceinit and ngspice version."""
    digest = hashlib.sha256()
    digest.update(sources_hash().encode())
    digest.update(deck.encode())
    digest.update(kitlib.kit_library_path(corner_name).read_bytes())
    digest.update(environment_hash().encode())
    return digest.hexdigest()


def path_of(build, cell_name, corner_name):
    return Path(build) / "results" / corner_name / f"{cell_name}.pickle"


def save(build, result, key):
    path = path_of(build, result.cell.name, result.corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".tmp")
    partial.write_bytes(pickle.dumps((key, result)))
    partial.replace(path)
    return path


def load(build, cell_name, corner_name, key):
    """The stored result of one cell at one corner, which must have been made from the same inputs."""
    path = path_of(build, cell_name, corner_name)
    if not path.is_file():
        raise StoreError(f"{path} is missing; run worstarc build for {cell_name} at {corner_name} first")
    try:
        stored_key, result = pickle.loads(path.read_bytes())
    except (pickle.UnpicklingError, EOFError, ValueError, AttributeError) as error:
        raise StoreError(f"{path} cannot be read ({error}); run worstarc build again") from None
    if stored_key != key:
        raise StoreError(f"{path} was made from other sources, deck, kit library or models than the "
                         f"present ones; run worstarc build for {cell_name} at {corner_name} again")
    return result
