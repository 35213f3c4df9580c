"""ibrim measurement code: read ngspice waveforms of the recirculating
multiplying DLL and compute its lock, spur and power figures."""
