"""pollen-audit: QA checks for SKY130 standard-cell libraries, proved on the pollen_sc library."""
__version__ = "0.1.0"
