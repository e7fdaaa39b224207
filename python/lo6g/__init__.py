"""Python product code of the lo6g oscillator: tank extraction and bank budget."""
