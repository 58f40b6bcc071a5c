"""Offset bench: slicer offsets of the lane under fixed DELVTRAND seeds, before and after trim."""


class OffsetError(RuntimeError):
    pass
