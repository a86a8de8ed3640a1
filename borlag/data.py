import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_columns(path, columns):
    """Numeric table of an ngspice wrdata file, checked for shape and finite values."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if not rows:
        raise MeasurementError(f"{path}: no data")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from error
    except Exception as error:
        raise MeasurementError(f"{path}: ragged rows") from error
    if table.ndim != 2 or table.shape[1] != columns:
        raise MeasurementError(f"{path}: {table.shape[-1] if table.ndim == 2 else 'ragged'} columns, {columns} expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    return table


def read_vectors(path, count, complex_values=False):
    """The scale and each of `count` vectors that wrdata wrote side by side."""
    width = 3 if complex_values else 2
    table = read_columns(path, count * width)
    scale = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, index * width], scale, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: vector {index} has another scale")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    if complex_values:
        vectors = [table[:, index * width + 1] + 1j * table[:, index * width + 2] for index in range(count)]
    else:
        vectors = [table[:, index * width + 1] for index in range(count)]
    return scale, vectors
