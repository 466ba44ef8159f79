from .waveform import RecordError  # noqa: F401

__all__ = ["RecordError"]
