# Stored cell result tests

from dataclasses import dataclass

import pytest

from worstarc.characterise import store
from worstarc.cli import main


@dataclass
class Named:
    name: str


@dataclass
class Result:
    cell: Named
    corner: Named
    delay: float


def test_a_stored_result_comes_back_under_its_key(tmp_path):
    print("one result saved and loaded with the same key")
    result = Result(Named("sg13g2_inv_1"), Named("typ_1p20V_25C"), 0.0123)
    store.save(tmp_path, result, "key-a")
    assert store.load(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C", "key-a") == result


def test_a_result_made_from_other_inputs_is_refused(tmp_path):
    print("the key of the present sources differs from the stored one")
    store.save(tmp_path, Result(Named("sg13g2_inv_1"), Named("typ_1p20V_25C"), 0.0123), "key-a")
    with pytest.raises(store.StoreError, match="made from other sources"):
        store.load(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C", "key-b")


def test_a_missing_or_garbled_result_is_refused(tmp_path):
    print("no stored result, then a file that is not a pickle")
    with pytest.raises(store.StoreError, match="is missing"):
        store.load(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C", "key-a")
    path = store.path_of(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C")
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a pickle")
    with pytest.raises(store.StoreError, match="cannot be read"):
        store.load(tmp_path, "sg13g2_inv_1", "typ_1p20V_25C", "key-a")


def test_the_key_follows_the_deck_and_the_corner():
    print("two decks and two corners give four keys")
    keys = {store.result_key(deck, corner) for deck in ("* one", "* two")
            for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
    assert len(keys) == 4


def test_a_merge_without_stored_results_fails_and_names_the_file(tmp_path, capsys):
    print("worstarc build --merge in an empty build folder")
    code = main(["--build", str(tmp_path), "build", "--merge", "--cell", "sg13g2_inv_1",
                 "--corner", "typ_1p20V_25C"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "sg13g2_nand2_1.pickle is missing" in error
    assert not (tmp_path / "lib").exists()
