"""Sizing, drawing and sign-off of three-stage nested-Miller OTAs with a class AB input stage."""
