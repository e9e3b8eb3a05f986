# Measurement tools
