import numpy as np
import pytest

from borlag.data import MeasurementError, read_columns, read_vectors


def test_complex_vectors_are_read_as_pairs(cases):
    scale, (first, second) = read_vectors(cases / "data" / "two_complex.dat", 2, complex_values=True)
    assert np.allclose(scale, [1e9, 2e9, 3e9])
    assert first[1] == pytest.approx(0.4 + 0.2j)
    assert second[2] == pytest.approx(1.3 + 0j)


def test_real_vectors_keep_their_order(cases):
    scale, vectors = read_vectors(cases / "data" / "two_real.dat", 2)
    assert np.allclose(scale, [0, 1e-12, 2e-12])
    assert np.allclose(vectors[0], [0.1, 0.2, 0.3])
    assert np.allclose(vectors[1], [1.0, 1.1, 1.2])


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "not_finite.dat", "empty.dat", "absent.dat"])
def test_bad_files_fail(cases, name):
    with pytest.raises(MeasurementError):
        read_vectors(cases / "data" / name, 2, complex_values=True)


def test_vectors_on_another_scale_fail(cases):
    with pytest.raises(MeasurementError):
        read_vectors(cases / "data" / "other_scale.dat", 2, complex_values=True)


def test_wrong_column_count_fails(cases):
    with pytest.raises(MeasurementError):
        read_columns(cases / "data" / "two_complex.dat", 4)
