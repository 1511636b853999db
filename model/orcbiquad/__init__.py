"""orcbiquad behavioural model, tester procedure and bench measurements."""
