# ------------------------------------------------------------------------------
# alctac  Production trim, figures and ngspice tester
# ------------------------------------------------------------------------------
"""Production trim and measurement code of the alctac dead-time converter."""

LSB_PS = 20.0
ZERO_CODE = 128
CODE_MAX = 255
