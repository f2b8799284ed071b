"""Design and measurement code of the haclna low-noise amplifier."""
