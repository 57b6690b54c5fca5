"""Full-custom MCML and crossing cells for IHP SG13G2."""

KIT = "ihp-sg13g2"
