"""The link model: edge responses, peak-distortion eye, budget, error tables and margins."""
