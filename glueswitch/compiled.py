import ctypes
from functools import cache
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).with_name("_routing.so")       # built by make setup
SOURCE = Path(__file__).with_name("routing.cpp")


class CompiledError(Exception):
    pass


@cache
def library():
    try:
        loaded = ctypes.CDLL(str(LIBRARY))
    except OSError as error:
        raise CompiledError(f"the compiled router cannot be loaded ({error}); make setup builds it from "
                            f"{SOURCE}") from None
    size, pointer = ctypes.c_int64, ctypes.c_void_p
    loaded.glueswitch_search.restype = size
    loaded.glueswitch_search.argtypes = [
        size, pointer, pointer, pointer, pointer, pointer, pointer, pointer, ctypes.c_int32,
        size, size, size, size, ctypes.c_double, pointer, size, pointer, pointer, pointer, size]
    loaded.glueswitch_near_keys.restype = size
    loaded.glueswitch_near_keys.argtypes = [size, pointer, pointer, pointer, pointer, pointer, pointer, size, size,
                                            size, pointer, size, pointer, size, pointer]
    loaded.glueswitch_near_between.restype = size
    loaded.glueswitch_near_between.argtypes = [size, pointer, pointer, pointer, pointer, size, pointer, pointer,
                                               pointer, pointer, pointer, pointer, pointer, size]
    return loaded


def address(values, dtype):
    """The address of an array's data, which must be contiguous and of the type the C code reads."""
    if values.dtype != dtype or not values.flags.c_contiguous:
        raise TypeError(f"the compiled router takes contiguous {np.dtype(dtype).name} arrays, not {values.dtype}")
    return values.ctypes.data


def near_keys(x0, y0, x1, y1, owners, kept, limit, resources):
    """The conflict keys and crowded keys of the near pairs, as routing.cpp forms them."""
    columns = [np.ascontiguousarray(values, dtype=np.int64) for values in (x0, y0, x1, y1, owners)]
    kept = np.ascontiguousarray(kept, dtype=np.uint8)
    if any(len(values) != len(kept) for values in columns):
        raise ValueError("near_keys takes one owner and one keep-out flag for each rectangle")
    if len(columns[0]) > 1 and np.any(columns[0][1:] < columns[0][:-1]):
        raise ValueError("near_keys takes rectangles sorted by their left edge")
    capacity, crowded_capacity = 64 * len(kept) + 1, 16 * len(kept) + 1
    while True:
        keys, crowded = np.empty(capacity, dtype=np.int64), np.empty(crowded_capacity, dtype=np.int64)
        crowded_found = ctypes.c_int64(0)
        found = library().glueswitch_near_keys(
            len(kept), *(address(values, np.int64) for values in columns), address(kept, np.uint8), int(limit),
            resources + 1, resources, address(keys, np.int64), capacity, address(crowded, np.int64),
            crowded_capacity, ctypes.addressof(crowded_found))
        if found <= capacity and crowded_found.value <= crowded_capacity:
            return keys[:found], crowded[:crowded_found.value]
        capacity, crowded_capacity = max(capacity, found), max(crowded_capacity, crowded_found.value)


def near_between(rects, others, limits):
    """Every pair (i, j) of rects[i] and others[j] nearer than limits[j], as two index arrays."""
    rects = np.ascontiguousarray(np.reshape(rects, (-1, 4)), dtype=np.int64)
    others = np.ascontiguousarray(np.reshape(others, (-1, 4)), dtype=np.int64)
    limits = np.ascontiguousarray(limits, dtype=np.int64)
    if len(limits) != len(others):
        raise ValueError("near_between takes one limit for each of the other rectangles")
    columns = [np.ascontiguousarray(values) for values in (*rects.T, *others.T)]
    capacity = 16 * len(rects) + 1
    while True:
        first, second = np.empty(capacity, dtype=np.int64), np.empty(capacity, dtype=np.int64)
        found = library().glueswitch_near_between(
            len(rects), *(address(values, np.int64) for values in columns[:4]), len(others),
            *(address(values, np.int64) for values in columns[4:]), address(limits, np.int64),
            address(first, np.int64), address(second, np.int64), capacity)
        if found <= capacity:
            return first[:found], second[:found]
        capacity = found


class Search:
    """The compiled search over one graph, whose arrays it keeps, so that each call passes only
    what changes: the costs, the sources and the targets."""

    def __init__(self, start, vertex, resource, xs, ys, placed, scale):
        self.arrays = (start, vertex, resource, xs, ys, placed)       # kept alive for the addresses
        self.count = len(start) - 1
        self.fixed = [address(values, np.int64) for values in (start, vertex, resource)]
        self.places = [address(xs, np.int64), address(ys, np.int64), address(placed, np.uint8)]
        self.scale = float(scale)
        self.path = np.zeros(self.count + 1, dtype=np.int64)
        self.steps = np.zeros(self.count + 1, dtype=np.int64)
        self.is_target = np.zeros(self.count, dtype=np.uint8)
        self.outputs = [address(self.is_target, np.uint8), address(self.path, np.int64), address(self.steps, np.int64)]

    def __call__(self, costs, sources, targets, box):
        """(path, steps) as routing.cpp gives them, or None where no target is reached."""
        bounded = box is not None
        left, right, bottom, top = box if bounded else (0, 0, 0, 0)
        self.is_target[:] = 0
        self.is_target[targets] = 1
        length = library().glueswitch_search(
            self.count, *self.fixed, address(costs, np.float64), *self.places, int(bounded), left, right,
            bottom, top, self.scale, address(sources, np.int64), len(sources), *self.outputs, len(self.path))
        if length < 0:
            raise CompiledError(f"a path is longer than the graph's {self.count} vertices")
        if length == 0:
            return None
        return self.path[:length].tolist(), self.steps[:length - 1].tolist()
