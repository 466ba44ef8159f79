"""pa28 measurements: product code that turns ngspice records into the amplifier's figures.

Modules
-------
waveform  reads ngspice ``wrdata`` records and refuses bad ones (RecordError); integrates
          over real time on ngspice's uneven grid; fundamental phasors.
power     Pout, Pin (available), Pdc, PAE and gain from a transient record.
twoport   Rollett K, |delta|, mu, MAG/MSG and S-parameters in dB from an ``.sp`` record.

Every refusal is a ``meas.waveform.RecordError`` (a ValueError); each command line turns it
into a message on stderr and exit code 2.
"""

from .waveform import RecordError  # noqa: F401

__all__ = ["RecordError"]
