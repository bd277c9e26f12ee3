"""AssembledFourPhaseGates: HS-PDCMOS four-phase dynamic cells for IHP SG13G2."""
